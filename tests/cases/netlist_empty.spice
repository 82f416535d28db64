* no transistor at all
.subckt pair da db ga gb s b
.ends
