sa_tail current ratio at tt
* ----------------------------------------------------------------------
* mirror_ratio.sp   output over reference current of extracted sa_tail
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include NETLIST
.temp 27

.param iref = 20u
.param lift = 0

* The output is held at the reference's own voltage plus lift, so at lift 0
* both sides see the same drain voltage and the ratio is that of the units.
Iref 0 ref {iref}
Eout hold 0 ref 0 1
Vlift out hold {lift}
Vs s 0 0
Vb b 0 0
XTAIL

.control
  set num_threads=1
  op
  let current = i(vlift)
  let reference = v(ref)
  echo ratio 0 $&current $&reference
  alterparam lift = 0.5
  reset
  op
  let current = i(vlift)
  let reference = v(ref)
  echo ratio 0.5 $&current $&reference
.endc
.end
