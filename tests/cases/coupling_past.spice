* B drain to body just past 0.01 fF above A
.subckt pair da ga db gb s b
C0 da b 0.5f
C1 db b 0.5101f
.ends
