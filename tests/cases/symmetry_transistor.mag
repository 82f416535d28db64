magic
tech sky130A
magscale 1 2
timestamp 1
<< nmos >>
rect 40 0 60 40
<< ndiff >>
rect 20 0 40 40
rect 60 0 70 40
<< ndiffc >>
rect 0 0 20 40
rect 70 0 90 40
<< poly >>
rect 40 40 60 80
<< polycont >>
rect 40 80 60 100
<< locali >>
rect 0 40 20 120
rect 40 100 60 120
rect 70 40 90 120
<< labels >>
rlabel locali 0 100 20 120 0 s
port 1 nsew
rlabel locali 40 100 60 120 0 g
port 2 nsew
rlabel locali 70 100 90 120 0 d
port 3 nsew
<< end >>
