* a net split into pieces by resistance extraction
.subckt pair da ga db gb s b
R0 da.n0 da.n1 12.5
C0 da.n0 b 0.16878f
C1 db b 0.16878f
.ends
