# ----------------------------------------------------------------------
# settings.test   arguments of the drawing commands and their refusals
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

set good {-dev nfet_01v8 -w 1.0 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 2}

proc with {args} {
    global good
    set options $good
    foreach {key value} $args {
        dict set options $key $value
    }
    return $options
}

# accepted

test settings-1.1 {sa_in as the layout script gives it} {
    set s [bm::pair_settings sa_in $good]
    list [dict get $s w] [dict get $s l] [dict get $s nf] [dict get $s dummies] [dict get $s rows] [dict get $s source]
} {1000 500 8 2 ABBAABBA common}

test settings-1.2 {default nets} {
    dict values [dict get [bm::pair_settings sa_in $good] nets]
} {da ga db gb s b}

test settings-1.3 {own nets} {
    dict get [bm::pair_settings p [with -nets {OUTN INP OUTP INN TAIL VSS}]] nets
} {da OUTN ga INP db OUTP gb INN s TAIL b VSS}

test settings-1.4 {separate sources name seven nets} {
    dict values [dict get [bm::pair_settings p [with -source separate]] nets]
} {da ga db gb sa sb b}

test settings-1.5 {dummies default to none} {
    dict get [bm::pair_settings p {-dev nfet_01v8 -w 1 -l 0.5 -nf 2 -pattern AB}] dummies
} 0

test settings-1.6 {two-row pattern} {
    dict get [bm::pair_settings p [with -pattern ABBA/BAAB -nf 8]] rows
} {ABBA BAAB}

# limits: each value at the limit and just past it

test settings-2.1 {w at the kit minimum} {
    dict get [bm::pair_settings p [with -w 0.42]] w
} 420

test settings-2.2 {w one grid step below the kit minimum} {
    refusal {bm::pair_settings p [with -w 0.415]}
} {bm::pair: -w accepts a length in um from 0.42 to 100 on the 0.005 um grid, not '0.415'}

test settings-2.3 {w below the kit minimum} {
    string match {bm::pair: -w accepts*'0.41'} [refusal {bm::pair_settings p [with -w 0.41]}]
} 1

test settings-2.4 {l at the kit minimum} {
    dict get [bm::pair_settings p [with -l 0.15]] l
} 150

test settings-2.5 {l one grid step below the kit minimum} {
    string match {bm::pair: -l accepts*'0.145'} [refusal {bm::pair_settings p [with -l 0.145]}]
} 1

test settings-2.6 {w off the 5 nm grid} {
    string match {bm::pair: -w accepts*'1.002'} [refusal {bm::pair_settings p [with -w 1.002]}]
} 1

test settings-2.7 {dummies at zero} {
    dict get [bm::pair_settings p [with -dummies 0]] dummies
} 0

test settings-2.8 {negative dummies} {
    refusal {bm::pair_settings p [with -dummies -1]}
} {bm::pair: -dummies accepts a whole number from 0 to 8, not '-1'}

test settings-2.9 {fractional dummies} {
    string match {bm::pair: -dummies accepts*} [refusal {bm::pair_settings p [with -dummies 1.5]}]
} 1

test settings-2.10 {nf two below twice the count} {
    refusal {bm::pair_settings p [with -nf 6]}
} {bm::pair: -nf must be twice the units of each letter (8 for 'ABBAABBA'), not 6}

test settings-2.11 {nf one above twice the count} {
    string match {bm::pair: -nf must be twice*not 9} [refusal {bm::pair_settings p [with -nf 9]}]
} 1

test settings-2.12 {nf below two} {
    string match {bm::pair: -nf accepts*'1'} [refusal {bm::pair_settings p [with -nf 1]}]
} 1

test settings-2.13 {w not a number} {
    string match {bm::pair: -w accepts*'wide'} [refusal {bm::pair_settings p [with -w wide]}]
} 1

# upper limits: each value at the limit and one step past it

proc pattern_of {units} {
    string repeat AB $units
}

test settings-2.14 {w at its upper limit} {
    dict get [bm::pair_settings p [with -w 100]] w
} 100000

test settings-2.15 {w one grid step past its upper limit} {
    refusal {bm::pair_settings p [with -w 100.005]}
} {bm::pair: -w accepts a length in um from 0.42 to 100 on the 0.005 um grid, not '100.005'}

test settings-2.16 {w far past any limit, which once crashed Magic} {
    string match {bm::pair: -w accepts*'1e9'} [refusal {bm::pair_settings p [with -w 1e9]}]
} 1

test settings-2.17 {l at its upper limit} {
    dict get [bm::pair_settings p [with -l 20 -tap none]] l
} 20000

test settings-2.18 {l one grid step past its upper limit} {
    refusal {bm::pair_settings p [with -l 20.005]}
} {bm::pair: -l accepts a length in um from 0.15 to 20 on the 0.005 um grid, not '20.005'}

test settings-2.19 {nf at its upper limit} {
    dict get [bm::pair_settings p [with -nf 128 -pattern [pattern_of 64] -tap none]] nf
} 128

test settings-2.20 {nf one pair of fingers past its upper limit} {
    refusal {bm::pair_settings p [with -nf 130 -pattern [pattern_of 65]]}
} {bm::pair: -nf accepts a whole number from 2 to 128, not '130'}

test settings-2.21 {dummies at their upper limit} {
    dict get [bm::pair_settings p [with -dummies 8 -tap none]] dummies
} 8

test settings-2.22 {dummies one past their upper limit} {
    refusal {bm::pair_settings p [with -dummies 9]}
} {bm::pair: -dummies accepts a whole number from 0 to 8, not '9'}

test settings-2.23 {w that overflows a double} {
    string match {bm::pair: -w accepts*} [refusal {bm::pair_settings p [with -w 1e400]}]
} 1

test settings-2.24 {w given as nan, inf or hexadecimal} {
    lmap value {nan inf 0x10} {
        string match "bm::pair: -w accepts*'$value'" [refusal {bm::pair_settings p [with -w $value]}]
    }
} {1 1 1}

test settings-2.25 {nf given as hexadecimal} {
    string match {bm::pair: -nf accepts*'0x8'} [refusal {bm::pair_settings p [with -nf 0x8]}]
} 1

# patterns

test settings-3.1 {BAB has unequal counts} {
    refusal {bm::pair_settings p [with -pattern BAB -nf 2]}
} {bm::pair: -pattern needs as many A as B units, not 1 A and 2 B in 'BAB'}

test settings-3.2 {unequal counts over two rows} {
    string match {bm::pair: -pattern needs as many*} [refusal {bm::pair_settings p [with -pattern AAB/BBB -nf 4]}]
} 1

test settings-3.3 {empty pattern} {
    refusal {bm::pair_settings p [with -pattern ""]}
} {bm::pair: -pattern is required}

test settings-3.4 {letter other than A or B} {
    string match {bm::pair: -pattern accepts*'ABCA'} [refusal {bm::pair_settings p [with -pattern ABCA]}]
} 1

# other arguments

test settings-4.1 {unknown device} {
    refusal {bm::pair_settings p [with -dev nokit]}
} {bm::pair: -dev accepts nfet_01v8, pfet_01v8, not 'nokit'}

test settings-4.2 {a kit device with no leaves yet} {
    string match {bm::pair: -dev accepts nfet_01v8, pfet_01v8, not 'nfet_01v8_lvt'} [refusal {bm::pair_settings p [with -dev nfet_01v8_lvt]}]
} 1

test settings-4.3 {unknown option} {
    string match {bm::pair: -width is not an option*} [refusal {bm::pair_settings p [concat $good -width 1]}]
} 1

test settings-4.4 {option without a value} {
    string match {bm::pair: -dummies needs a value*} [refusal {bm::pair_settings p [concat $good -dummies]}]
} 1

test settings-4.5 {missing required option} {
    refusal {bm::pair_settings p {-dev nfet_01v8 -w 1 -l 0.5 -pattern AB}}
} {bm::pair: -nf is required}

test settings-4.6 {cell name that starts with a digit} {
    string match {bm::pair: NAME accepts*'1pair'} [refusal {bm::pair_settings 1pair $good}]
} 1

test settings-4.7 {five nets where six are needed} {
    string match {bm::pair: -nets accepts 6 net names*} [refusal {bm::pair_settings p [with -nets {a b c d e}]}]
} 1

test settings-4.8 {a net named twice} {
    string match {bm::pair: -nets*} [refusal {bm::pair_settings p [with -nets {a b a d e f}]}]
} 1

test settings-4.9 {a net name with a bracket} {
    string match {bm::pair: -nets*} [refusal {bm::pair_settings p [with -nets {a b c d e f[0]}]}]
} 1

test settings-4.10 {six nets given for separate sources} {
    string match {bm::pair: -nets accepts 7 net names*} [refusal {bm::pair_settings p [with -source separate -nets {a b c d e f}]}]
} 1

test settings-4.11 {unknown source mode} {
    refusal {bm::pair_settings p [with -source shared]}
} {bm::pair: -source accepts common or separate, not 'shared'}

test settings-4.12 {unbalanced braces in nets} {
    string match {bm::pair: -nets*} [refusal {bm::pair_settings p [with -nets "a b c d e \{f"]}]
} 1

test settings-4.13 {a pair named after its own unit leaf} {
    refusal {bm::pair_settings nfet_01v8_w0p42_l0p15 [with -w 0.42 -l 0.15]}
} {bm::pair: NAME must differ from the names of its leaves (nfet_01v8_w0p42_l0p15, nfet_01v8_w0p42_l0p15_dummy, nfet_01v8_w0p42_l0p15_end, ptap_h0p42), not 'nfet_01v8_w0p42_l0p15'}

test settings-4.14 {a pair named after its own tap leaf} {
    string match {bm::pair: NAME must differ from the names of its leaves*not 'ptap_h1p0'} \
        [refusal {bm::pair_settings ptap_h1p0 $good}]
} 1

test settings-4.15 {a pair named after a committed leaf of another size} {
    refusal {bm::pair_settings nfet_01v8_w1p0_l0p5_end [with -w 0.42 -l 0.15]}
} "bm::pair: NAME must differ from the leaves in [file join $::bm_test_root leaf], not 'nfet_01v8_w1p0_l0p5_end'"

# taps at the row ends

test settings-5.1 {the longest row the end taps reach, 14.84 um either way} {
    dict get [bm::pair_settings p [with -l 0.515 -nf 18 -pattern [pattern_of 9] -dummies 0]] tap
} ends

test settings-5.2 {a row one grid step longer in l} {
    refusal {bm::pair_settings p [with -l 0.52 -nf 18 -pattern [pattern_of 9] -dummies 0]}
} {bm::pair: -tap ends would reach 14.93 um into a row of 'ABABABABABABABABAB', more than the 14.85 um that LU.2 allows; use more rows or -tap none inside a guard ring}

test settings-5.3 {the same row with no taps} {
    dict get [bm::pair_settings p [with -l 0.52 -nf 18 -pattern [pattern_of 9] -dummies 0 -tap none]] tap
} none

test settings-5.4 {unknown tap mode} {
    refusal {bm::pair_settings p [with -tap strip]}
} {bm::pair: -tap accepts ends or none, not 'strip'}

# cross-coupled pairs

test settings-6.1 {each gate on the other side's drain makes a cross-coupled pair} {
    set s [bm::pair_settings p [with -nets {X Y Y X VDD VDD_B}]]
    list [dict get $s cross] [dict get $s nets]
} {1 {da X ga Y db Y gb X s VDD b VDD_B}}

test settings-6.2 {a repeated net that is not the cross connection} {
    string match {bm::pair: -nets accepts 6 net names*} [refusal {bm::pair_settings p [with -nets {X X Y Y S B}]}]
} 1

test settings-6.3 {only one half of the cross connection} {
    string match {bm::pair: -nets accepts 6 net names*} [refusal {bm::pair_settings p [with -nets {X Y Y Z S B}]}]
} 1

test settings-6.4 {cross-coupled with separate sources} {
    dict get [bm::pair_settings p [with -source separate -nets {X Y Y X XS YS B}]] cross
} 1

test settings-6.5 {a common source that is the body, as a pfet pair at VDD has} {
    dict get [bm::pair_settings p [with -nets {X Y Y X VDD VDD}]] tied
} 1

test settings-6.6 {separate sources cannot be the body} {
    string match {bm::pair: -nets accepts 7 net names*} [refusal {bm::pair_settings p [with -source separate -nets {da ga db gb B sb B}]}]
} 1

# mirrors

test settings-7.1 {a 1:2 mirror by default} {
    set s [bm::mirror_settings m {-dev nfet_01v8 -ratio 1:2}]
    list [dict get $s rows] [dict get $s w] [dict get $s l] [dict get $s dummies] [dict get $s nets]
} {BAB 2000 500 1 {da ref ga ref db out gb ref s s b b}}

test settings-7.2 {a ratio at its upper limit} {
    dict get [bm::mirror_settings m {-dev nfet_01v8 -ratio 64:64 -l 0.15 -w 0.42 -dummies 0 -tap none}] ratio
} {64 64}

test settings-7.3 {a ratio one past its upper limit} {
    refusal {bm::mirror_settings m {-dev nfet_01v8 -ratio 1:65}}
} {bm::mirror: -ratio accepts reference and output units M:K, each from 1 to 64 (1:2), not '1:65'}

test settings-7.4 {a ratio of zero units} {
    string match {bm::mirror: -ratio accepts*'0:2'} [refusal {bm::mirror_settings m {-dev nfet_01v8 -ratio 0:2}}]
} 1

test settings-7.5 {a source that is the body, and nets that repeat otherwise} {
    list [dict get [bm::mirror_settings m {-dev nfet_01v8 -ratio 1:2 -nets {IREF IOUT VSS VSS}}] tied] \
        [string match {bm::mirror: -nets accepts*} [refusal {bm::mirror_settings m {-dev nfet_01v8 -ratio 1:2 -nets {A A S B}}}]]
} {1 1}

test settings-7.6 {a mirror named after its own leaf} {
    string match {bm::mirror: NAME must differ*} [refusal {bm::mirror_settings nfet_01v8_w2p0_l0p5 {-dev nfet_01v8 -ratio 1:2}}]
} 1

# single devices

test settings-8.1 {a device of one finger by default, strips from a source at the left} {
    set s [bm::device_settings d {-dev nfet_01v8 -w 1.0 -l 0.15}]
    list [dict get $s gates] [dict get $s strips] [dict get $s body] [dict get $s ports]
} {g {s d} b {d g s b}}

test settings-8.2 {three fingers of a source that is the body} {
    set s [bm::device_settings d {-dev nfet_01v8 -w 1.0 -l 0.15 -nf 3 -nets {TAIL CLKI VSS VSS}}]
    list [dict get $s strips] [dict get $s ports]
} {{VSS TAIL VSS TAIL} {TAIL CLKI VSS}}

test settings-8.3 {nf at its upper limit} {
    llength [dict get [bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 16}] gates]
} 16

test settings-8.4 {nf one past its upper limit} {
    refusal {bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 17}}
} {bm::device: -nf accepts a whole number from 1 to 16, not '17'}

test settings-8.5 {nf of zero} {
    refusal {bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 0}}
} {bm::device: -nf accepts a whole number from 1 to 16, not '0'}

test settings-8.6 {w one grid step below the kit minimum, and l one past its upper limit} {
    list [refusal {bm::device_settings d {-dev pfet_01v8 -w 0.415 -l 0.15}}] \
        [refusal {bm::device_settings d {-dev pfet_01v8 -w 0.42 -l 20.005}}]
} {{bm::device: -w accepts a length in um from 0.42 to 100 on the 0.005 um grid, not '0.415'} {bm::device: -l accepts a length in um from 0.15 to 20 on the 0.005 um grid, not '20.005'}}

test settings-8.7 {three nets, a drain that is the source, and a garbled list} {
    lmap nets {{D G S} {D G D B} "D G S \{B"} {
        string match {bm::device: -nets accepts 4 net names in the order d g s b*} \
            [refusal {bm::device_settings d [list -dev nfet_01v8 -w 0.42 -l 0.15 -nets $nets]}]
    }
} {1 1 1}

test settings-8.8 {the longest device the end taps reach, 14.85 um} {
    dict get [bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 1.51 -nf 16}] tap
} ends

test settings-8.9 {a device one grid step longer in l} {
    refusal {bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 1.515 -nf 16}}
} {bm::device: -tap ends would reach 14.89 um into the row, more than the 14.85 um that LU.2 allows; use -tap none inside a guard ring}

test settings-8.10 {unknown tap mode, device and option} {
    list [refusal {bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 0.15 -tap sides}}] \
        [refusal {bm::device_settings d {-dev nfet_01v8_lvt -w 0.42 -l 0.15}}] \
        [string match {bm::device: -pattern is not an option*} [refusal {bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 0.15 -pattern AB}}]]
} {{bm::device: -tap accepts ends or none, not 'sides'} {bm::device: -dev accepts nfet_01v8, pfet_01v8, not 'nfet_01v8_lvt'} 1}

test settings-8.11 {a device named after its own finger leaf} {
    refusal {bm::device_settings nfet_01v8_w0p42_l0p15_finger {-dev nfet_01v8 -w 0.42 -l 0.15}}
} {bm::device: NAME must differ from the names of its leaves (nfet_01v8_w0p42_l0p15_finger, nfet_01v8_w0p42_l0p15_end, ptap_h0p42), not 'nfet_01v8_w0p42_l0p15_finger'}

test settings-8.12 {one finger is contacted above, its drain and source on tracks over and below it} {
    set s [bm::device_settings d {-dev nfet_01v8 -w 0.42 -l 0.15 -tap none}]
    list [dict get $s sides] [dict get $s tracks]
} {top {g {top 0} s {inner 0} d {bottom 0}}}

# short rows

set nor_p {-dev pfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VDD STACKN OUTN VDD}}

test settings-9.1 {the series pfets of the NOR2: gates on both sides, the stack node over the diffusion} {
    set s [bm::row_settings r $nor_p]
    list [dict get $s sides] [dict get $s tracks] [dict get $s ports]
} {{top bottom} {STACKN {inner 0} SP {top 0} OUTP {bottom 0} OUTN {top 1} VDD {bottom 1}} {VDD SP STACKN OUTP OUTN}}

test settings-9.2 {the parallel nfets of the NOR2 tie their end strips to the taps} {
    set s [bm::row_settings r {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VSS OUTN VSS VSS}}]
    list [dict get $s tracks] [bm::row_tied $s 0] [bm::row_tied $s 1] [bm::row_tied $s 2]
} {{OUTN {inner 0} SP {top 0} OUTP {bottom 0} VSS {top 1}} 1 0 1}

test settings-9.3 {the same row without taps needs two tracks over the diffusion} {
    refusal {bm::row_settings r {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {SP OUTP} -nets {VSS OUTN VSS VSS} -tap none}}
} {bm::row: -w 0.42 holds 1 track over the diffusion, and the strips VSS, OUTN need one each there; use a wider -w or fewer gate changes}

test settings-9.4 {the smallest w that holds two tracks over the diffusion, and one grid step less} {
    list [dict size [dict get [bm::row_settings r {-dev nfet_01v8 -w 0.72 -l 0.15 -gates {A B C} -nets {N0 N1 N2 N3 VSS}}] tracks]] \
        [string match {bm::row: -w 0.715 holds 1 track*} [refusal {bm::row_settings r {-dev nfet_01v8 -w 0.715 -l 0.15 -gates {A B C} -nets {N0 N1 N2 N3 VSS}}}]]
} {7 1}

test settings-9.5 {gates at their upper limit and one past it} {
    list [llength [dict get [bm::row_settings r {-dev nfet_01v8 -w 4.0 -l 0.15 -gates {A B A B A B A B} -nets {N0 N1 N2 N3 N4 N5 N6 N7 N8 VSS}}] gates]] \
        [refusal {bm::row_settings r {-dev nfet_01v8 -w 4.0 -l 0.15 -gates {A B A B A B A B A} -nets {N0}}}]
} {8 {bm::row: -gates accepts 1 to 8 gate net names, left to right, not 'A B A B A B A B A'}}

test settings-9.6 {no gates, a garbled gate list and a gate that is a strip} {
    list [refusal {bm::row_settings r {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {} -nets {A B C}}}] \
        [string match {bm::row: -gates accepts*} [refusal {bm::row_settings r {-dev nfet_01v8 -w 0.42 -l 0.15 -gates "A \{B" -nets {A B C}}}]] \
        [string match {bm::row: -nets accepts 3 net names*} [refusal {bm::row_settings r {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {G} -nets {G S B}}}]]
} {{bm::row: -gates is required} 1 1}

test settings-9.7 {a strip the same as its neighbour, and one net too few} {
    list [string match {bm::row: -nets accepts*} [refusal {bm::row_settings r {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {A B} -nets {N0 N0 N1 VSS}}}]] \
        [string match {bm::row: -nets accepts 4 net names*} [refusal {bm::row_settings r {-dev nfet_01v8 -w 0.42 -l 0.15 -gates {A B} -nets {N0 N1 N2}}}]]
} {1 1}

test settings-9.8 {a gate net between two others on one side, at l 0.15 and at l 0.22} {
    list [refusal {bm::row_settings r {-dev nfet_01v8 -w 1.0 -l 0.15 -gates {A B C A} -nets {N0 N1 N2 N3 N4 VSS}}}] \
        [dict get [bm::row_settings r {-dev nfet_01v8 -w 1.0 -l 0.22 -gates {A B C A} -nets {N0 N1 N2 N3 N4 VSS}}] sides]
} {{bm::row: -gates puts the contacts of C and A side by side at -l 0.15, closer than poly.2 and li.3 allow; order the gates so that no net is left between two others, or use a longer -l} {top bottom top top}}

test settings-9.9 {a gate contact blocks its neighbouring strips below l 0.52 and not from there} {
    set options {-dev nfet_01v8 -w 0.42 -l 0.515 -gates {A B} -nets {N0 N1 N0 VSS} -tap none}
    set short [refusal {bm::row_settings r $options}]
    dict set options -l 0.52
    list [string match {bm::row: -w 0.42 holds 1 track*} $short] [dict get [bm::row_settings r $options] tracks]
} {1 {A {top 0} B {bottom 0} N0 {inner 0} N1 {top 1}}}
