# ----------------------------------------------------------------------
# pattern.test   pattern parsing, counts and centroids
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

# parsing

test pattern-1.1 {one row} {
    bm::pattern::parse t ABBAABBA
} {ABBAABBA}

test pattern-1.2 {shortest pair} {
    bm::pattern::parse t AB
} {AB}

test pattern-1.3 {interleaved} {
    bm::pattern::parse t ABAB
} {ABAB}

test pattern-1.4 {two rows} {
    bm::pattern::parse t ABBA/BAAB
} {ABBA BAAB}

test pattern-1.5 {counts of BAB differ but the pattern parses} {
    set rows [bm::pattern::parse t BAB]
    list [bm::pattern::count $rows A] [bm::pattern::count $rows B]
} {1 2}

# refusals

test pattern-2.1 {empty pattern} {
    string match {t: -pattern accepts rows*} [refusal {bm::pattern::parse t ""}]
} 1

test pattern-2.2 {letter other than A or B} {
    string match {t: -pattern accepts*'ABCA'} [refusal {bm::pattern::parse t ABCA}]
} 1

test pattern-2.3 {lower case letters} {
    string match {t: -pattern*} [refusal {bm::pattern::parse t abba}]
} 1

test pattern-2.4 {empty row between slashes} {
    string match {t: -pattern*} [refusal {bm::pattern::parse t AB//BA}]
} 1

test pattern-2.5 {trailing slash} {
    string match {t: -pattern*} [refusal {bm::pattern::parse t AB/}]
} 1

test pattern-2.6 {rows of unequal length} {
    string match {t: -pattern*} [refusal {bm::pattern::parse t ABBA/BA}]
} 1

test pattern-2.7 {space inside the pattern} {
    string match {t: -pattern*} [refusal {bm::pattern::parse t "AB BA"}]
} 1

# centroids

test pattern-3.1 {ABBAABBA is a common centroid} {
    set rows [bm::pattern::parse t ABBAABBA]
    expr {[bm::pattern::centroid $rows A] eq [bm::pattern::centroid $rows B]}
} 1

test pattern-3.2 {AABBAABB moves each centroid by one unit pitch} {
    set rows [bm::pattern::parse t AABBAABB]
    list [bm::pattern::centroid $rows A] [bm::pattern::centroid $rows B]
} {{2.5 0.0} {4.5 0.0}}

test pattern-3.3 {ABBA/BAAB centres both letters in two dimensions} {
    set rows [bm::pattern::parse t ABBA/BAAB]
    list [bm::pattern::centroid $rows A] [bm::pattern::centroid $rows B]
} {{1.5 0.5} {1.5 0.5}}

test pattern-3.4 {AABB/BBAA centres both letters with mirrored rows} {
    set rows [bm::pattern::parse t AABB/BBAA]
    list [bm::pattern::centroid $rows A] [bm::pattern::centroid $rows B]
} {{1.5 0.5} {1.5 0.5}}
