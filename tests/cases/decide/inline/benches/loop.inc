* includes itself
.include loop.inc
