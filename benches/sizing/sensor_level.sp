Sensor output and common-mode range of sa_top
* ----------------------------------------------------------------------
* sensor_level.sp   sensor replica output and common-mode range
* ----------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param supply = 1.8
.param spread = 0.117

* ----------------------------------------------------------------------
* replica
* ----------------------------------------------------------------------

Vdd vdd 0 dc {supply}
XACCESS vdd vdd bl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFOOTER bl 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9

* ----------------------------------------------------------------------
* sweep
* ----------------------------------------------------------------------

.control
set num_threads=1

foreach tc -40 27 125
  option temp=$tc
  op
  let low = v(bl) - 0.117
  let high = v(bl) + 0.117
  echo level $tc $&v(vdd) $&v(bl) $&low $&high
  destroy all
end
.endc

.end
