.subckt leaf a b c
R1 a b 1k
R2 b c 1k
.ends leaf
.subckt top x y
X1 x y leaf
.ends top
