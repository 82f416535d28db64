magic
tech sky130A
timestamp 1
<< metal2 >>
rect 0 0 40 10
rect 0 20 40 30
rect 0 40 40 50
rect 0 60 40 70
rect 0 80 40 90
<< labels >>
rlabel metal2 0 0 4 10 0 ga
port 1 nsew
rlabel metal2 0 20 4 30 0 da
port 2 nsew
rlabel metal2 0 40 4 50 0 s
port 3 nsew
rlabel metal2 0 60 4 70 0 db
port 4 nsew
rlabel metal2 0 80 4 90 0 gb
port 5 nsew
rlabel metal2 20 0 24 10 0 note
<< end >>
