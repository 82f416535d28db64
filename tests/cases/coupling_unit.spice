* a capacitor value in millifarads
.subckt pair da ga db gb s b
C0 ga b 4.474f
C1 gb b 4.474mF
.ends
