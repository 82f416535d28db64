* A gate to body larger, and a drain to gate capacitor on the A side only
.subckt pair da ga db gb s b
C0 ga b 4.586f
C1 gb b 4.474f
C2 da gb 0.066f
C3 ga s 1.107f
C4 gb s 1.107f
.ends
