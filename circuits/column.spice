* Column of 16 bridge cells on a shared top, bottom and output pair
.subckt column top bot outp outn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vss d1=0 d2=0 d3=0 d4=0

* converted cell
x0 top bot outp outn sel0 vss bridge_cell d1={d1} d2={d2} d3={d3} d4={d4}

* fixed deviations, drawn once at 1 % sigma (seed 2024)
x1 top bot outp outn sel1 vss bridge_cell d1=-0.0159 d2=+0.0030 d3=-0.0069 d4=+0.0197
x2 top bot outp outn sel2 vss bridge_cell d1=-0.0134 d2=+0.0085 d3=-0.0007 d4=+0.0075
x3 top bot outp outn sel3 vss bridge_cell d1=+0.0045 d2=-0.0108 d3=-0.0139 d4=+0.0081
x4 top bot outp outn sel4 vss bridge_cell d1=+0.0084 d2=-0.0020 d3=-0.0034 d4=-0.0116
x5 top bot outp outn sel5 vss bridge_cell d1=-0.0047 d2=-0.0397 d3=+0.0045 d4=+0.0161
x6 top bot outp outn sel6 vss bridge_cell d1=-0.0154 d2=+0.0031 d3=+0.0039 d4=-0.0041
x7 top bot outp outn sel7 vss bridge_cell d1=+0.0024 d2=+0.0100 d3=+0.0087 d4=+0.0033
x8 top bot outp outn sel8 vss bridge_cell d1=-0.0045 d2=+0.0026 d3=-0.0007 d4=-0.0169
x9 top bot outp outn sel9 vss bridge_cell d1=-0.0071 d2=+0.0059 d3=+0.0032 d4=+0.0101
x10 top bot outp outn sel10 vss bridge_cell d1=-0.0028 d2=+0.0063 d3=+0.0049 d4=-0.0053
x11 top bot outp outn sel11 vss bridge_cell d1=+0.0069 d2=+0.0018 d3=+0.0199 d4=+0.0024
x12 top bot outp outn sel12 vss bridge_cell d1=+0.0049 d2=-0.0073 d3=+0.0175 d4=-0.0045
x13 top bot outp outn sel13 vss bridge_cell d1=-0.0043 d2=+0.0023 d3=+0.0081 d4=-0.0110
x14 top bot outp outn sel14 vss bridge_cell d1=+0.0040 d2=+0.0324 d3=-0.0045 d4=+0.0050
x15 top bot outp outn sel15 vss bridge_cell d1=-0.0190 d2=+0.0008 d3=+0.0062 d4=+0.0077

* estimated wire loads along the column
cwtop top vss 60f
cwbot bot vss 60f
cwop outp vss 40f
cwon outn vss 40f
.ends column
