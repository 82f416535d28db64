* a capacitor value that is no number
.subckt pair da ga db gb s b
C0 ga b 4.474f
C1 gb b 4.4x74f
.ends
