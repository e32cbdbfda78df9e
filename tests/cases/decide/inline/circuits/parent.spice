.subckt parent a b
xl a b listed
.ends parent
