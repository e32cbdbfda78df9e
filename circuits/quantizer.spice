* Three-level quantizer from two StrongARM comparators at +Vq and -Vq
.subckt quantizer vdd vss clk y2p y2n vqp vqn qup qdn
xup vdd vss clk y2p y2n vqp vqn qup qupb strongarm
xdn vdd vss clk y2n y2p vqp vqn qdn qdnb strongarm

* estimated wire loads
cw1 qupb vss 2f
cw2 qdnb vss 2f
.ends quantizer
