* code pins from the gcode and pcode parameters
xg g6 g5 g4 g3 g2 g1 g0 0 codebits word={gcode} high={vdd}
xp p6 p5 p4 p3 p2 p1 p0 0 codebits word={pcode<0 ? pcode+128 : pcode} high={vdd}

.subckt codebits b6 b5 b4 b3 b2 b1 b0 vss word=0 high=1.8
vb6 b6 vss {high*(floor(word/64)-2*floor(word/128))}
vb5 b5 vss {high*(floor(word/32)-2*floor(word/64))}
vb4 b4 vss {high*(floor(word/16)-2*floor(word/32))}
vb3 b3 vss {high*(floor(word/8)-2*floor(word/16))}
vb2 b2 vss {high*(floor(word/4)-2*floor(word/8))}
vb1 b1 vss {high*(floor(word/2)-2*floor(word/4))}
vb0 b0 vss {high*(floor(word)-2*floor(word/2))}
.ends codebits
