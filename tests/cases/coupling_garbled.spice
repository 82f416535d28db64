* a capacitor line without its second node
.subckt pair da ga db gb s b
C0 ga b 4.474f
C1 gb 4.474f
.ends
