# sa_top offset record

## 1. Record

The whole-amplifier offset of sa_top was measured over 200 fixed-seed mismatch samples at each of the six
conditions of the offset_sigma row (tt, ss and ff at -40 and 125 C, each corner at its own supply), outside
CI. The testbench is the one that sign-off runs, benches/offset/offset.sp (MD5 485d6516), on the schematic
of design A (spice/sa_top.spice, MD5 5566a891), with signoff supplying the kit's _mm sections and seeds 1
to 200. The common mode is the high end of the range, solved in each run from the sensor replica.

The run is listed below. benches/offset/record.sh runs the same command on an empty folder and then prints
the table of section 2 from the run logs, with bm::budget beside each condition.

| Run | Command                                                                                   | Runs |
|-----|-------------------------------------------------------------------------------------------|-----:|
| W1  | `signoff sim signoff/benchmatch.toml offset --samples 200 -j 2 --out build/record/offset` | 1200 |
| W2  | `benches/offset/record.sh build/record/offset`, the table of W1                           |      |

Every one of the 1200 runs decided in every cycle and gave a figure.

## 2. Offset over 200 samples

The figures of run W2 are listed below. The interval is the 95 % confidence interval of sigma from the
chi-square distribution with 199 degrees of freedom.

| Corner | Supply (V) | Temperature (C) | Common mode (V) | Mean (mV) | Sigma (mV) | 95 % interval (mV) |
|--------|-----------:|----------------:|----------------:|----------:|-----------:|-------------------:|
| tt     |       1.80 |             -40 |          1.1754 |    -0.178 |      2.203 |     2.006 to 2.443 |
| tt     |       1.80 |             125 |          1.1638 |    -0.180 |      2.325 |     2.117 to 2.579 |
| ss     |       1.62 |             -40 |          1.0056 |    -0.146 |      2.118 |     1.929 to 2.349 |
| ss     |       1.62 |             125 |          0.9790 |    -0.148 |      2.188 |     1.993 to 2.427 |
| ff     |       1.98 |             -40 |          1.3519 |    -0.225 |      2.335 |     2.127 to 2.590 |
| ff     |       1.98 |             125 |          1.3568 |    -0.233 |      2.633 |     2.398 to 2.920 |

The largest sigma is 2.633 mV at ff and 125 C, and the upper end of every interval lies below the design
target of 3.3 mV (sa_top sizing, section 2) and the limit of 4 mV. The sizing runs of the same conditions
(sa_top sizing, section 3, runs MC6, MC4 and L1 to L4) gave 1 to 3 % more at every condition, inside each
other's intervals. They drew their samples with setseed in one ngspice run rather than with signoff's seeds,
and ran a 4 ns clock but for L1.

## 3. Budget against the record

bm::budget was run on the same schematic at each condition's corner, supply, temperature and common mode
(run W2). Its offset is listed below against the sigma of run W1 (study:whole_budget_record), with the
tolerance of 30 %.

| Corner | Temperature (C) | Budget (mV) | Record (mV) | Budget over record | Within 30 % |
|--------|----------------:|------------:|------------:|-------------------:|-------------|
| tt     |             -40 |       2.458 |       2.203 |              1.116 | yes         |
| tt     |             125 |       3.521 |       2.325 |              1.514 | no          |
| ss     |             -40 |       2.383 |       2.118 |              1.125 | yes         |
| ss     |             125 |       3.119 |       2.188 |              1.425 | no          |
| ff     |             -40 |       2.547 |       2.335 |              1.091 | yes         |
| ff     |             125 |       4.019 |       2.633 |              1.527 | no          |

The budget holds at -40 C and reads 1.43 to 1.53 times high at 125 C. Its input pair term is 2.192 mV at
every condition, so the excess is in the latch terms, which it refers to the input with a gain that is too low
when hot (pending row api:bm::budget). The study stays open with these figures.

## 4. Sign-off figure against the record

The offset_sigma row takes the sigma of 40 samples, seeds 1 to 40, which are the first 40 samples of run
W1. Their sigma (run W2) is listed below against the 200-sample figure. The sign-off run of run CI1
(benchmatch CI budget, section 1) gave the same six figures, and so offset_sigma/schematic passed at
2.5376 mV, at ff and 125 C.

| Corner | Temperature (C) | 40 samples (mV) | 200 samples (mV) | 40 over 200 |
|--------|----------------:|----------------:|-----------------:|------------:|
| tt     |             -40 |           2.074 |            2.203 |       0.941 |
| tt     |             125 |           2.195 |            2.325 |       0.944 |
| ss     |             -40 |           1.996 |            2.118 |       0.942 |
| ss     |             125 |           2.059 |            2.188 |       0.941 |
| ff     |             -40 |           2.184 |            2.335 |       0.935 |
| ff     |             125 |           2.538 |            2.633 |       0.964 |

The 40-sample figure reads 4 to 7 % below the 200-sample one at every condition, because the conditions share
their seeds, so one draw of 40 sets all six. This lies well inside the spread of a 40-sample sigma (0.78 to
1.22 of the true one), and with the largest 200-sample figure at 2.633 mV the row keeps 34 % of margin to
its 4 mV limit.

## 5. Not run

The record is of the schematic only, with no junction areas and no parasitics, and was not repeated on an
extracted sa_top, which does not exist yet. The low end of the range was not run (sa_top sizing, section 7).
