Deck with nested includes
.include part.inc
.end
