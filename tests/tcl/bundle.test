# ----------------------------------------------------------------------
# bundle.test   bm::bundle on cells whose leaves lie elsewhere
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

# A fresh copy of the case folders, with BM_BUILD on its work folder.
proc bundle_case {} {
    set place [file join $::bm_test_root build tests bundle]
    file delete -force $place
    file mkdir $place
    foreach folder {proj work} {
        file copy [file join $::bm_test_root tests cases bundle $folder] $place
    }
    set ::env(BM_BUILD) [file join $place work]
    return $place
}

proc text_of {path} {
    bm::draw::read_text $path
}

proc use_lines {path} {
    regexp -all -inline -line {^use .*$} [text_of $path]
}

test bundle-1.1 {leaves and cells placed at any depth are copied beside the cell} -body {
    set place [bundle_case]
    bm::bundle top
} -output "bm::bundle: top with 3 cells copied beside it in [file join [bundle_case] work]\n" \
  -result {leaf_a.mag leaf_b.mag mid.mag}

test bundle-1.2 {use lines of the cell and of its copies name no folder} {
    set place [bundle_case]
    bm::bundle top
    list [use_lines [file join $place work top.mag]] [use_lines [file join $place work mid.mag]]
} {{{use leaf_a leaf_a_0} {use leaf_a  leaf_a_1} {use mid mid_0}} {{use leaf_b leaf_b_0}}}

test bundle-1.3 {the files it copies are equal to their sources, which stay as they were} {
    set place [bundle_case]
    set before [text_of [file join $place proj mid.mag]]
    bm::bundle top
    list [expr {[text_of [file join $place work leaf_a.mag]] eq [text_of [file join $place proj leaf leaf_a.mag]]}] \
         [expr {[text_of [file join $place proj mid.mag]] eq $before}]
} {1 1}

test bundle-1.4 {a second bundle copies nothing} -body {
    set place [bundle_case]
    bm::bundle top
    bm::bundle top
} -match glob -output "*\nbm::bundle: top with 0 cells copied beside it in *\n" -result {}

test bundle-2.1 {a leaf that is not where its use line says is refused and nothing is written} {
    set place [bundle_case]
    set before [text_of [file join $place work lost.mag]]
    list [refusal {bm::bundle lost}] [expr {[text_of [file join $place work lost.mag]] eq $before}] \
         [glob -nocomplain -tails -directory [file join $place work] leaf_*]
} [list "bm::bundle: leaf_c, placed in lost.mag, is not at [file join [bundle_case] proj leaf leaf_c.mag]" 1 {}]

test bundle-2.2 {another file of a leaf's name beside the cell is refused} {
    set place [bundle_case]
    file copy [file join $place proj leaf leaf_b.mag] [file join $place work leaf_a.mag]
    string match "bm::bundle: */work/leaf_a.mag differs from */proj/leaf/leaf_a.mag, which top.mag places" \
        [refusal {bm::bundle top}]
} 1

test bundle-2.3 {a garbled use line is refused} {
    bundle_case
    refusal {bm::bundle garbled}
} "bm::bundle: [file join [bundle_case] work garbled.mag] line 5 is not a use line Magic writes: use leaf_a leaf_a_0 ../proj/leaf extra"

test bundle-2.4 {a cell with no layout is refused} {
    bundle_case
    refusal {bm::bundle absent}
} "bm::bundle: no layout of absent at [file join [bundle_case] work absent.mag]"

test bundle-2.5 {an option is refused} {
    bundle_case
    refusal {bm::bundle top -to elsewhere}
} {bm::bundle: -to is not an option; bm::bundle takes a cell name only}

unset -nocomplain ::env(BM_BUILD)
