sram_read_margin 6T read upset, read SNM and write margin with mismatch
* ----------------------------------------------------------------------
* sram_read_margin.sp   6T read and write margins under kit mismatch
* ----------------------------------------------------------------------
* sram_read_margin.sh rewrites the .lib section, vdd and the seed per run.
* The kit draws Vth mismatch once per device instance when the netlist is
* expanded, so the 16 cells below are 16 samples. A reset redraws from
* the same seed, so every width and temperature sees the same samples.
* Keep runs at 16 cells, because one deck of 256 cells was about four times
* slower per sample (every flip in any cell shortens the common timestep).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1

.param vdd = 1.8
.param wpd = 0.42
.param cbl = 10f

* ----------------------------------------------------------------------
* cell and per-cell bitlines
* ----------------------------------------------------------------------
* egl and egr are series noise sources in the loop (Seevinck). At vn = 0
* the cell is closed, a large vn forces the state and a slow vn ramp finds
* the largest square of the butterfly.

.subckt sram6t bl blb wl vdd vn
xpl q  gl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218      as=0.1218      pd=1.42        ps=1.42
xnl q  gl 0   0   sky130_fd_pr__nfet_01v8 w={wpd} l=0.15 ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
xpr qb gr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218      as=0.1218      pd=1.42        ps=1.42
xnr qb gr 0   0   sky130_fd_pr__nfet_01v8 w={wpd} l=0.15 ad={wpd*0.29} as={wpd*0.29} pd={2*wpd+0.58} ps={2*wpd+0.58}
xal bl  wl q  0   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218      as=0.1218      pd=1.42        ps=1.42
xar blb wl qb 0   sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218      as=0.1218      pd=1.42        ps=1.42
egl qb gl vn 0 1
egr gr q  vn 0 1
.ends

.subckt bench bld blbd pre wl vdd vn
xcell bl blb wl vdd vn sram6t
cbl  bl  0 {cbl}
cblb blb 0 {cbl}
sbl  bl  bld  pre 0 precharge
sblb blb blbd pre 0 precharge
.ends

.model precharge sw vt=0.9 vh=0.1 ron=1 roff=1e12

* ----------------------------------------------------------------------
* 16 samples
* ----------------------------------------------------------------------

xc1  bld blbd pre wl vdd vn bench
xc2  bld blbd pre wl vdd vn bench
xc3  bld blbd pre wl vdd vn bench
xc4  bld blbd pre wl vdd vn bench
xc5  bld blbd pre wl vdd vn bench
xc6  bld blbd pre wl vdd vn bench
xc7  bld blbd pre wl vdd vn bench
xc8  bld blbd pre wl vdd vn bench
xc9  bld blbd pre wl vdd vn bench
xc10 bld blbd pre wl vdd vn bench
xc11 bld blbd pre wl vdd vn bench
xc12 bld blbd pre wl vdd vn bench
xc13 bld blbd pre wl vdd vn bench
xc14 bld blbd pre wl vdd vn bench
xc15 bld blbd pre wl vdd vn bench
xc16 bld blbd pre wl vdd vn bench

* ----------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------
* One transient holds five phases:
*   0-6 ns      read, bitlines held at vdd, wordline high 2 ns
*   6-12 ns     read, 10 fF bitlines floating from 7.6 ns
*   12-103 ns   read SNM, q = 0 lobe, vn ramps -0.3 to +0.6 V
*   104-195 ns  read SNM, q = 1 lobe, vn ramps +0.3 to -0.6 V
*   196-291 ns  write, q = 1, bld ramps vdd to 0 with blbd held
* The -1.8 V and +1.8 V steps on vn write the starting state. The last
* step forces a flip, so every measure below finds its crossing, and a
* cell that flips only there is counted as a failure.

vvdd vdd 0 {vdd}
vblb blbd 0 {vdd}
vbl  bld  0 pwl(0 {vdd} 198n {vdd} 288n 0)
vpre pre  0 pwl(0 1.8 7.5n 1.8 7.6n 0 11.9n 0 12n 1.8)
vwl  wl   0 pwl(0 0 2n 0 2.1n {vdd} 4.1n {vdd} 4.2n 0
+               8n 0 8.1n {vdd} 10.1n {vdd} 10.2n 0
+               12.1n 0 12.2n {vdd})
vvn  vn   0 pwl(0 -1.8 1n 0 6n 0 6.1n -1.8 7n 0
+               12n 0 12.1n -1.8 13n -0.3 103n 0.6
+               103.1n 1.8 104n 0.3 194n -0.6
+               194.1n 1.8 196n 1.8 197n 0 289n 0 289.5n -1.8)

* ----------------------------------------------------------------------
* sweep and reduction
* ----------------------------------------------------------------------

.control
set noaskquit

foreach width 0.42 0.55 0.65
  alterparam wpd=$width
  reset

  * drawn Vth shifts
  foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let dnl = @m.xc{$c}.xcell.xnl.msky130_fd_pr__nfet_01v8[delvto]
    let dnr = @m.xc{$c}.xcell.xnr.msky130_fd_pr__nfet_01v8[delvto]
    let dal = @m.xc{$c}.xcell.xal.msky130_fd_pr__nfet_01v8[delvto]
    let dar = @m.xc{$c}.xcell.xar.msky130_fd_pr__nfet_01v8[delvto]
    let dpl = @m.xc{$c}.xcell.xpl.msky130_fd_pr__pfet_01v8[delvto]
    let dpr = @m.xc{$c}.xcell.xpr.msky130_fd_pr__pfet_01v8[delvto]
    echo "dvth $width $c $&dnl $&dnr $&dal $&dar $&dpl $&dpr"
  end

  foreach temperature -40 125
    option temp=$temperature
    save vn bld
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      save xc{$c}.xcell.q xc{$c}.xcell.qb
    end
    tran 0.5n 291n 0 0.5n

    let t  = time
    let w1 = (t gt 2n) * (t lt 5.9n)
    let w2 = (t gt 8n) * (t lt 11.9n)
    let e1 = (t gt 5.5n) * (t lt 5.9n)
    let e2 = (t gt 11.5n) * (t lt 11.9n)
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let q  = v(xc{$c}.xcell.q)
      let qb = v(xc{$c}.xcell.qb)
      let bumpheld = vecmax(q * w1)
      let flipheld = vecmax((q gt qb) * e1)
      let bumpcap  = vecmax(q * w2)
      let flipcap  = vecmax((q gt qb) * e2)

      * sentinels stay if a measure fails
      let s0 = 9
      let s1 = -9
      let wt = 9
      meas tran s0 find v(vn)  when v(xc{$c}.xcell.q)=v(xc{$c}.xcell.qb) cross=1 from=12.5n  to=104n
      meas tran s1 find v(vn)  when v(xc{$c}.xcell.q)=v(xc{$c}.xcell.qb) cross=1 from=104.5n to=196n
      meas tran wt find v(bld) when v(xc{$c}.xcell.q)=v(xc{$c}.xcell.qb) cross=1 from=197.5n to=291n
      let snm1 = -s1
      echo "cell $width $temperature $c $&flipheld $&bumpheld $&flipcap $&bumpcap $&s0 $&snm1 $&wt"
    end
    destroy all
  end
end
quit
.endc

.end
