.subckt leaf a b
R1 a b 1k
.subckt top x y
X1 x y leaf
.ends top
