* part
.include ../circuits/listed.spice
.include ../circuits/parent.spice
rpart a b 1k
