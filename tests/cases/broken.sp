broken deck
X1 a b nosuchcell
.tran 1p 1n
.end
