# sa_top offset record

## 1. Record

The whole-amplifier offset of sa_top was measured over 200 fixed-seed mismatch samples at each of the six
conditions of the offset_sigma row (tt, ss and ff at -40 and 125 C, each corner at its own supply), outside
CI. The testbench is the one that sign-off runs, benches/offset/offset.sp (MD5 485d6516), on the schematic
with signoff supplying the kit's _mm sections and seeds 1 to 200. The common mode is the high end of the
range, solved in each run from the sensor replica. Design C (spice/sa_top.spice, MD5 751596de) is the design
of record. Design A (MD5 5566a891) was recorded first, when the testbench was built.

The runs are listed below. benches/offset/record.sh runs the same command on an empty folder and then prints
the table of section 2 from the run logs, with bm::budget beside each condition.

| Run | Schematic | Command                                                                                         | Runs |
|-----|-----------|-------------------------------------------------------------------------------------------------|-----:|
| W1  | design A  | `signoff sim signoff/benchmatch.toml offset --samples 200 -j 2 --out build/record/offset`       | 1200 |
| W2  | design A  | `benches/offset/record.sh build/record/offset`, the table of W1, with the budget of that time   |      |
| W3  | design C  | `JOBS=5 benches/offset/record.sh build/record/offset_c`, which runs `signoff sim ... offset --schematic --samples 200` and prints its table | 1200 |

Every one of the 2400 runs decided in every cycle and gave a figure.

## 2. Offset over 200 samples

The figures of design C (run W3) are listed below. The interval is the 95 % confidence interval of sigma
from the chi-square distribution with 199 degrees of freedom.

| Corner | Supply (V) | Temperature (C) | Common mode (V) | Mean (mV) | Sigma (mV) | 95 % interval (mV) |
|--------|-----------:|----------------:|----------------:|----------:|-----------:|-------------------:|
| tt     |       1.80 |             -40 |          1.1754 |     0.152 |      2.918 |     2.657 to 3.236 |
| tt     |       1.80 |             125 |          1.1638 |     0.134 |      3.019 |     2.750 to 3.348 |
| ss     |       1.62 |             -40 |          1.0056 |     0.154 |      2.841 |     2.588 to 3.151 |
| ss     |       1.62 |             125 |          0.9790 |     0.140 |      2.939 |     2.676 to 3.259 |
| ff     |       1.98 |             -40 |          1.3519 |     0.196 |      3.197 |     2.911 to 3.545 |
| ff     |       1.98 |             125 |          1.3568 |     0.127 |      3.332 |     3.034 to 3.695 |

The largest sigma is 3.332 mV at ff and 125 C, 0.03 mV over the design target of 3.3 mV (sa_top sizing,
section 2) and inside the limit of 4 mV, whose margin is then 17 %. The sizing runs of design C (sa_top
sizing, section 3, runs CO1 to CO6) gave 2.762 to 3.109 mV, 3 to 7 % less at every condition. They drew their
samples with setseed in one ngspice run rather than with signoff's seeds, and the sizing record already put
the expected sigma at ff and 125 C near 3.31 mV from the parts run alone, so this record confirms that design
C has no margin to its target.

Design A (run W1) gave 2.118 to 2.633 mV, largest at ff and 125 C, with every interval below 3.3 mV.

## 3. Budget against the record

bm::budget was run on the same schematic at each condition's corner, supply, temperature and common mode
(run W3). Its offset is listed below against the sigma of run W3 (study:whole_budget_record), with the
tolerance of 30 %.

| Corner | Temperature (C) | Budget (mV) | Record (mV) | Budget over record | Within 30 % |
|--------|----------------:|------------:|------------:|-------------------:|-------------|
| tt     |             -40 |       2.721 |       2.918 |              0.933 | yes         |
| tt     |             125 |       2.766 |       3.019 |              0.916 | yes         |
| ss     |             -40 |       2.696 |       2.841 |              0.949 | yes         |
| ss     |             125 |       2.719 |       2.939 |              0.925 | yes         |
| ff     |             -40 |       2.716 |       3.197 |              0.850 | yes         |
| ff     |             125 |       2.829 |       3.332 |              0.849 | yes         |

The budget lies 5 to 15 % under the record at every condition, most at ff, where its nfet latch gain is
larger than the runs' (sa_top budgets). On design A, before the budget took its device figures from the
kit's operating points, it read 1.43 to 1.53 times high at 125 C (run W2).

## 4. Sign-off figure against the record

The offset_sigma row takes the sigma of 40 samples, seeds 1 to 40, which are the first 40 samples of each
condition of the record. Their sigma (run W3) is listed below against the 200-sample figure.

| Corner | Temperature (C) | 40 samples (mV) | 200 samples (mV) | 40 over 200 |
|--------|----------------:|----------------:|-----------------:|------------:|
| tt     |             -40 |           2.531 |            2.918 |       0.867 |
| tt     |             125 |           2.605 |            3.019 |       0.863 |
| ss     |             -40 |           2.451 |            2.841 |       0.863 |
| ss     |             125 |           2.502 |            2.939 |       0.851 |
| ff     |             -40 |           2.795 |            3.197 |       0.874 |
| ff     |             125 |           2.959 |            3.332 |       0.888 |

The 40-sample figure reads 11 to 15 % below the 200-sample one at every condition, because the conditions
share their seeds, so one draw of 40 sets all six. This lies inside the spread of a 40-sample sigma (0.78 to
1.22 of the true one), but it flatters the row, so the 200-sample figure is the one that the design is judged
by. On design A the 40-sample figure read 4 to 7 % below (run W1).

## 5. Extracted sa_top

Sign-off runs the same testbench on the netlist that it extracts from the layout of sa_top, with coupling
capacitance and no resistors. Run X1 was `signoff run signoff/benchmatch.toml --only spec` on design C's
layout, held to 2 cores, which took 10.3 minutes. Its 40-sample sigma is listed below against the schematic's
first 40 samples of run W3.

| Corner | Temperature (C) | Extracted, 40 samples (mV) | Schematic, 40 samples (mV) |
|--------|----------------:|---------------------------:|---------------------------:|
| tt     |             -40 |                      2.751 |                      2.531 |
| tt     |             125 |                      2.978 |                      2.605 |
| ss     |             -40 |            11 decided of 40 |                      2.451 |
| ss     |             125 |                      2.763 |                      2.502 |
| ff     |             -40 |                      2.927 |                      2.795 |
| ff     |             125 |                      3.288 |                      2.959 |

The extracted sa_top adds 0.13 to 0.37 mV of sigma where it decides, and at ss, 1.62 V and -40 C 29 of the
40 samples leave a cycle undecided in the 8 ns clock, which the testbench reports as an error. Both follow
from the wiring that the layout adds to X, Y, LP and LN (sa_top extracted against its schematic), which
also fails the decision row at that condition.
