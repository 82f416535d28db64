# Read and write margins of the 6T sensor cell

## 1. Cell under test

sensor6t is not drawn yet, so a schematic 6T cell is simulated. Every device
has L = 0.15 um. The pull-down width (Wpd) is the variable of this study, and
the cell ratio is Wpd / 0.42. The devices are listed below.

| Device       | Model                     | W (um)           | Role                 |
|--------------|---------------------------|------------------|----------------------|
| xpl, xpr     | sky130_fd_pr__pfet_01v8   | 0.42             | pull-up              |
| xnl, xnr     | sky130_fd_pr__nfet_01v8   | 0.42, 0.55, 0.65 | pull-down            |
| xal, xar     | sky130_fd_pr__nfet_01v8   | 0.42             | access, gate on wl   |

Junction areas are estimated as ad = as = 0.29 um times W. VDD is 1.8 V, and
1.62 V at ss.

## 2. Mismatch model

The kit's mismatch sections (tt_mm, ss_mm, sf_mm, fs_mm, ff_mm) set
MC_MM_SWITCH = 1. Only threshold voltage is varied. The oxide-thickness term is
commented out in continuous/models_fet.spice. The drawn shifts are as
follows.

| Device      | Drawn shift                                                             | Sigma at 0.42/0.15 |
|-------------|-------------------------------------------------------------------------|--------------------|
| nfet_01v8   | 3.356 mV um x AGAUSS / sqrt(W L), times the size factor of delvto (4.15) | 55.4 mV            |
| pfet_01v8   | 5.856 mV um x AGAUSS / sqrt(W L), no size factor                        | 23.3 mV            |

The nfet size factor also shrinks with width, so the pull-down sigma is
39.2 mV at 0.55 um and 32.2 mV at 0.65 um. The sample sigmas from the tt_mm
run below (256 cells) are 57.9 mV for the pull-down, 58.9 mV for the access
device and 23.9 mV for the pfet at Wpd = 0.42 um, and 41.0 mV and 33.6 mV for
the pull-down at 0.55 um and 0.65 um.

AGAUSS sits in a .param of the device subcircuit, so ngspice 45 draws it once
per instance when the netlist is expanded. Many cell copies in one deck are
therefore independent samples. The draw repeats only with `.option seed=N` in
the netlist. `set rndseed=N` (in .spiceinit, through `-D` or in .control) and
`option seed=N` in .control were tried, and none of them made the draw repeat. A `reset` (or `alterparam` then `reset`) expands the netlist again
and, with the seed option present, redraws exactly the same values. The deck
uses this to put every width and temperature on the same samples.

## 3. Testbench

benches/studies/sram_read_margin.sp holds 16 cells and runs one transient per
width and temperature. Each cell has its own 10 fF bitlines, tied to the
drivers through 1 ohm switches. Two series noise sources (vn) sit in the cell
loop after Seevinck, so a ramp of vn finds the side of the largest square of
the butterfly. The phases are listed below.

| Phase        | Time (ns) | Condition                                                  | Result                    |
|--------------|-----------|------------------------------------------------------------|---------------------------|
| read, held   | 0 to 6    | q = 0, both bitlines held at VDD, wl high for 2 ns         | flip, peak of q           |
| read, 10 fF  | 6 to 12   | q = 0, bitlines precharged to VDD and floating, wl 2 ns     | flip, peak of q           |
| read SNM, q0 | 12 to 103 | wl and both bitlines at VDD, vn from -0.3 V to +0.6 V      | vn at flip                |
| read SNM, q1 | 104 to 195| same, q = 1, vn from +0.3 V to -0.6 V                      | -vn at flip               |
| write        | 196 to 291| q = 1, wl and blb at VDD, bl from VDD to 0 V in 90 ns       | bl at flip (write trip)   |

The cell SNM is the smaller of the two lobes. The write trip is the bitline
voltage at which the cell flips, so a write fails if it is below 0 V. The
vn ramp is 10 mV/ns. Sixteen identical cells at a nominal corner spread by
at most 3.1 mV sigma, which is the resolution of the method.

The driver benches/studies/sram_read_margin.sh copies the deck once per seed,
sets the .lib section, VDD and `.option seed`, runs two ngspice processes at a
time with `num_threads=1` in a local .spiceinit, and reduces the records.
One deck of 256 cells was tried first and was about four times slower per
sample, because every flip in any cell shortens the common timestep.

## 4. Runs

The mismatch runs used seeds 1 to 16, so 256 cells per condition, at -40 C
and 125 C, with Wpd of 0.42, 0.55 and 0.65 um. The seeds are shared by all
corners, so the corners are compared on the same normalized draws. The runs
are listed below. Each command was run from a scratch directory with PDK_ROOT
set, writes the per-cell records to the file named last and prints the
summary on standard output.

| Corner section | VDD (V) | Samples | Command                                                     |
|----------------|---------|---------|-------------------------------------------------------------|
| tt_mm          | 1.8     | 256     | `benches/studies/sram_read_margin.sh tt_mm 1.8 16 tt_mm.raw` |
| fs_mm          | 1.8     | 256     | `benches/studies/sram_read_margin.sh fs_mm 1.8 16 fs_mm.raw` |
| ss_mm          | 1.62    | 256     | `benches/studies/sram_read_margin.sh ss_mm 1.62 16 ss_mm.raw` |
| sf_mm          | 1.8     | 256     | `benches/studies/sram_read_margin.sh sf_mm 1.8 16 sf_mm.raw` |
| ff_mm          | 1.8     | 256     | `benches/studies/sram_read_margin.sh ff_mm 1.8 16 ff_mm.raw` |
| sf_mm          | 1.8     | 512     | `benches/studies/sram_read_margin.sh sf_mm 1.8 32 sf_mm_32.raw` |
| tt             | 1.8     | 16      | `benches/studies/sram_read_margin.sh tt 1.8 1 tt_1.raw`      |
| sf             | 1.8     | 16      | `benches/studies/sram_read_margin.sh sf 1.8 1 sf_1.raw`      |

Note that the installed continuous parameter files swap the meaning of the
skewed corners. parameters_fet_sf.spice lowers the nfet Vth by 27 mV and raises
the pfet Vth magnitude by 37 mV (fast nfet, slow pfet), while
parameters_fet_fs.spice does the opposite. Read stability is worst with fast
nfets and slow pfets, which is the sf_mm section here.

## 5. Results

### 5.1 Read

The table below gives the read results for 256 samples per row. No cell
flipped in any read, with held or with 10 fF bitlines. The bump is the peak of
the low node over cells that held.

| Corner | Wpd (um) | T (C) | Flips held / 10 fF | Bump held (V) | Bump 10 fF (V) | SNM mean (V) | SNM sigma (mV) | Mean - 6 sigma (V) | SNM min (V) |
|--------|----------|-------|--------------------|---------------|----------------|--------------|----------------|--------------------|-------------|
| tt_mm  | 0.42     | -40   | 0 / 0              | 0.423         | 0.372          | 0.289        | 32.4           | 0.095              | 0.172       |
| tt_mm  | 0.42     | 125   | 0 / 0              | 0.476         | 0.432          | 0.247        | 34.1           | 0.043              | 0.123       |
| tt_mm  | 0.55     | -40   | 0 / 0              | 0.324         | 0.286          | 0.338        | 26.4           | 0.179              | 0.243       |
| tt_mm  | 0.55     | 125   | 0 / 0              | 0.390         | 0.352          | 0.289        | 28.1           | 0.121              | 0.188       |
| tt_mm  | 0.65     | -40   | 0 / 0              | 0.262         | 0.232          | 0.375        | 23.4           | 0.234              | 0.289       |
| tt_mm  | 0.65     | 125   | 0 / 0              | 0.324         | 0.292          | 0.325        | 24.4           | 0.178              | 0.238       |
| sf_mm  | 0.42     | -40   | 0 / 0              | 0.436         | 0.376          | 0.200        | 31.6           | 0.011              | 0.090       |
| sf_mm  | 0.42     | 125   | 0 / 0              | 0.504         | 0.441          | 0.156        | 33.8           | -0.047             | 0.038       |
| sf_mm  | 0.55     | -40   | 0 / 0              | 0.341         | 0.298          | 0.262        | 24.9           | 0.112              | 0.174       |
| sf_mm  | 0.55     | 125   | 0 / 0              | 0.412         | 0.364          | 0.209        | 27.0           | 0.047              | 0.118       |
| sf_mm  | 0.65     | -40   | 0 / 0              | 0.277         | 0.245          | 0.305        | 21.6           | 0.176              | 0.229       |
| sf_mm  | 0.65     | 125   | 0 / 0              | 0.345         | 0.305          | 0.251        | 23.5           | 0.110              | 0.169       |
| ff_mm  | 0.42     | -40   | 0 / 0              | 0.448         | 0.379          | 0.245        | 32.7           | 0.049              | 0.131       |
| ff_mm  | 0.42     | 125   | 0 / 0              | 0.500         | 0.437          | 0.199        | 33.8           | -0.004             | 0.076       |
| ff_mm  | 0.55     | -40   | 0 / 0              | 0.359         | 0.306          | 0.290        | 26.4           | 0.132              | 0.198       |
| ff_mm  | 0.55     | 125   | 0 / 0              | 0.431         | 0.375          | 0.226        | 27.6           | 0.061              | 0.129       |
| ff_mm  | 0.65     | -40   | 0 / 0              | 0.280         | 0.242          | 0.338        | 23.0           | 0.200              | 0.256       |
| ff_mm  | 0.65     | 125   | 0 / 0              | 0.344         | 0.300          | 0.284        | 23.8           | 0.141              | 0.203       |
| ss_mm  | 0.42     | -40   | 0 / 0              | 0.364         | 0.324          | 0.317        | 31.3           | 0.129              | 0.204       |
| ss_mm  | 0.42     | 125   | 0 / 0              | 0.405         | 0.372          | 0.288        | 32.7           | 0.092              | 0.168       |
| ss_mm  | 0.55     | -40   | 0 / 0              | 0.265         | 0.239          | 0.352        | 25.8           | 0.197              | 0.258       |
| ss_mm  | 0.55     | 125   | 0 / 0              | 0.312         | 0.287          | 0.328        | 26.8           | 0.167              | 0.227       |
| ss_mm  | 0.65     | -40   | 0 / 0              | 0.218         | 0.196          | 0.375        | 23.1           | 0.237              | 0.289       |
| ss_mm  | 0.65     | 125   | 0 / 0              | 0.264         | 0.242          | 0.350        | 23.9           | 0.206              | 0.263       |
| fs_mm  | 0.42     | -40   | 0 / 0              | 0.408         | 0.366          | 0.369        | 32.6           | 0.173              | 0.248       |
| fs_mm  | 0.42     | 125   | 0 / 0              | 0.456         | 0.420          | 0.325        | 33.1           | 0.126              | 0.203       |
| fs_mm  | 0.55     | -40   | 0 / 0              | 0.306         | 0.275          | 0.404        | 27.1           | 0.241              | 0.303       |
| fs_mm  | 0.55     | 125   | 0 / 0              | 0.366         | 0.336          | 0.357        | 27.4           | 0.193              | 0.258       |
| fs_mm  | 0.65     | -40   | 0 / 0              | 0.245         | 0.219          | 0.433        | 24.3           | 0.287              | 0.343       |
| fs_mm  | 0.65     | 125   | 0 / 0              | 0.302         | 0.276          | 0.386        | 24.3           | 0.240              | 0.298       |

The sf_mm run was repeated with seeds 1 to 32 (512 cells) to check the
spread of the estimate. Again no cell flipped, and the read SNM at 125 C is
given below.

| Wpd (um) | SNM mean (V) | SNM sigma (mV) | Mean - 6 sigma (V) | SNM min (V) |
|----------|--------------|----------------|--------------------|-------------|
| 0.42     | 0.156        | 34.6           | -0.051             | 0.035       |
| 0.55     | 0.209        | 27.6           | 0.043              | 0.117       |
| 0.65     | 0.251        | 24.0           | 0.106              | 0.169       |

Without mismatch (tt and sf sections, 16 identical cells) the read SNM is as
follows.

| Corner | Wpd (um) | SNM at -40 C (V) | SNM at 125 C (V) | Bump held at 125 C (V) |
|--------|----------|------------------|------------------|------------------------|
| tt     | 0.42     | 0.324            | 0.282            | 0.344                  |
| tt     | 0.55     | 0.363            | 0.317            | 0.291                  |
| tt     | 0.65     | 0.397            | 0.349            | 0.245                  |
| sf     | 0.42     | 0.236            | 0.192            | 0.367                  |
| sf     | 0.55     | 0.287            | 0.234            | 0.315                  |
| sf     | 0.65     | 0.325            | 0.272            | 0.267                  |

### 5.2 Write

The write trip is given below for the same samples. No write failed. The
lowest trips are at 125 C with slow nfets (ss_mm at 1.62 V, and fs_mm, which
is slow nfet and fast pfet in this kit).

| Corner | Wpd (um) | T (C) | Trip mean (V) | Trip sigma (mV) | Mean - 6 sigma (V) | Trip min (V) |
|--------|----------|-------|---------------|-----------------|--------------------|--------------|
| tt_mm  | 0.42     | -40   | 0.707         | 53.2            | 0.388              | 0.556        |
| tt_mm  | 0.42     | 125   | 0.688         | 56.3            | 0.350              | 0.524        |
| tt_mm  | 0.55     | -40   | 0.684         | 52.5            | 0.370              | 0.531        |
| tt_mm  | 0.55     | 125   | 0.664         | 54.8            | 0.335              | 0.500        |
| tt_mm  | 0.65     | -40   | 0.665         | 52.4            | 0.351              | 0.511        |
| tt_mm  | 0.65     | 125   | 0.642         | 54.5            | 0.315              | 0.482        |
| sf_mm  | 0.42     | -40   | 0.854         | 49.0            | 0.560              | 0.711        |
| sf_mm  | 0.42     | 125   | 0.849         | 55.2            | 0.518              | 0.687        |
| sf_mm  | 0.55     | -40   | 0.834         | 49.4            | 0.537              | 0.683        |
| sf_mm  | 0.55     | 125   | 0.823         | 52.4            | 0.509              | 0.667        |
| sf_mm  | 0.65     | -40   | 0.817         | 50.4            | 0.515              | 0.662        |
| sf_mm  | 0.65     | 125   | 0.799         | 51.5            | 0.490              | 0.642        |
| ff_mm  | 0.42     | -40   | 0.754         | 53.1            | 0.436              | 0.597        |
| ff_mm  | 0.42     | 125   | 0.740         | 56.1            | 0.404              | 0.575        |
| ff_mm  | 0.55     | -40   | 0.738         | 51.9            | 0.427              | 0.581        |
| ff_mm  | 0.55     | 125   | 0.725         | 54.5            | 0.398              | 0.564        |
| ff_mm  | 0.65     | -40   | 0.714         | 52.1            | 0.402              | 0.561        |
| ff_mm  | 0.65     | 125   | 0.693         | 53.9            | 0.370              | 0.529        |
| ss_mm  | 0.42     | -40   | 0.536         | 51.0            | 0.230              | 0.383        |
| ss_mm  | 0.42     | 125   | 0.522         | 54.3            | 0.196              | 0.369        |
| ss_mm  | 0.55     | -40   | 0.513         | 51.2            | 0.206              | 0.362        |
| ss_mm  | 0.55     | 125   | 0.494         | 53.6            | 0.172              | 0.334        |
| ss_mm  | 0.65     | -40   | 0.500         | 50.7            | 0.196              | 0.348        |
| ss_mm  | 0.65     | 125   | 0.478         | 53.2            | 0.159              | 0.318        |
| fs_mm  | 0.42     | -40   | 0.559         | 54.9            | 0.230              | 0.402        |
| fs_mm  | 0.42     | 125   | 0.541         | 57.1            | 0.198              | 0.381        |
| fs_mm  | 0.55     | -40   | 0.536         | 53.7            | 0.214              | 0.381        |
| fs_mm  | 0.55     | 125   | 0.516         | 56.3            | 0.178              | 0.354        |
| fs_mm  | 0.65     | -40   | 0.516         | 54.1            | 0.192              | 0.356        |
| fs_mm  | 0.65     | 125   | 0.494         | 55.8            | 0.159              | 0.333        |

## 6. Meaning for sensor6t

The case is real, but only at the fast-nfet, slow-pfet corner and at high
temperature. With equal pull-down and access devices, sf_mm at 125 C gives a
read SNM of 156 mV mean and 34 mV sigma, so mean - 6 sigma is -47 mV (-51 mV
over 512 cells), and ff_mm at 125 C is at -4 mV. tt_mm keeps 43 mV at
6 sigma. No read flipped a cell in any sample set, because the shortfall lies
at about 4.6 sigma, far beyond what 512 samples can show. The low node rises
to 0.50 V in a held-bitline read at sf_mm and 125 C, above the earlier estimate
of 0.4 V for the case of finding R4 (benchmatch design review table).

A pull-down of 0.55 um (cell ratio 1.31) closes the case with at least 43 mV
left at 6 sigma in every corner run, and 0.65 um (ratio 1.55) leaves at least
106 mV. Interpolating between 0.42 and 0.55 um at sf_mm and 125 C puts the
6-sigma limit near 0.49 um, so 0.55 um is the smallest width that should be
drawn, and 0.65 um leaves room for layout parasitics. Wider pull-downs cost
little write margin, since the worst write trip at 6 sigma drops only from
0.198 V to 0.159 V at fs_mm and 125 C. Note that a
wider pull-down also lowers its own Vth sigma, from 55 mV to 39 mV at 0.55 um,
which matters if sensor6t relies on mismatch.

## 7. Not run

- A drawn or extracted sensor6t. Junction areas are estimated and wiring
  capacitance is left out.
- The ll, hh, hl and lh mismatch sections, the mc section (process variation
  together with mismatch), 27 C, and supply other than 1.8 V (1.62 V at ss).
- Current-factor (mobility) mismatch, which the kit does not model.
- Hold SNM, read current, access time and power-up behaviour.
- A weaker access device (longer L) or a lowered wordline, which would also
  raise the read margin.
- More than 512 samples. Margins at 6 sigma are extrapolated from mean and
  sigma, and the cell SNM, being the smaller of two lobes, has a heavier low
  tail than a normal distribution.
