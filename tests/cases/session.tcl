package require benchmatch
bm::pair sa_in -dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2
bm::mirror sa_tail -dev nfet_01v8 -ratio 1:2 -pattern centroid
bm::guardring -around sa_in -type ptap
bm::array vs_tile -leaf sensor6t -rows 8 -cols 8 -mirror xy
bm::check symmetry sa_top; bm::check ring sa_top
