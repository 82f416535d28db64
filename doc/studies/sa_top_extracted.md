# sa_top extracted against its schematic

## 1. Netlists

The layout of sa_top is drawn by layout/sa_top.tcl from design C of spice/sa_top.spice (MD5 751596de).
The extracted netlist is the one that `signoff extract signoff/benchmatch.toml sa_top` writes to
build/extracted/sa_top.spice, a flat netlist with resistance and coupling capacitance whose ports are
those of the schematic (MD5 6f29ebca). Both were run through the same sizing decks, which take the
netlist to include as their second argument. Every ngspice run used one thread.

| Run | Command, from the clone's root                                                              |
|-----|---------------------------------------------------------------------------------------------|
| D1  | `benches/sizing/decision.sh decision_schematic`                                             |
| D2  | `benches/sizing/decision.sh decision_extracted build/sizing/sa_top_extracted.spice`         |
| D3  | deck of D2 with the input step raised from 1 mV to 5 mV (factor 0.5e-3 changed to 2.5e-3)   |
| D4  | deck of D2 with the input step raised from 1 mV to 10 mV (factor 0.5e-3 changed to 5e-3)    |
| E1  | `benches/sizing/energy.sh energy_schematic`                                                 |
| E2  | `benches/sizing/energy.sh energy_extracted build/sizing/sa_top_extracted.spice`             |

build/sizing/sa_top_extracted.spice is a copy of build/extracted/sa_top.spice. D3 and D4 were made by
editing build/sizing/decision_extracted/deck.sp with sed and running it with `ngspice -b`.

## 2. Decision time

The decision time is taken at ss and 1.62 V from CLK at 50 % to OUTP at VDD/2, after a first evaluation
at -20 mV times the sign has set the SR latch to the opposite state. The table below gives the slower
sign at each end of the common-mode range. A dash means that OUTP did not toggle in the measured
evaluation.

| Temperature | Common mode, V | D1 schematic, ps | D2 extracted, 1 mV | D3 extracted, 5 mV | D4 extracted, 10 mV |
|-------------|----------------|------------------|--------------------|--------------------|---------------------|
| -40 C       | 0.772          | 1521             | -                  | -                  | -                   |
| -40 C       | 1.006          | 996              | -                  | -                  | -                   |
| 27 C        | 0.756          | 1305             | -                  | -                  | 3723                |
| 27 C        | 0.990          | 922              | -                  | -                  | 3065                |
| 125 C       | 0.745          | 1141             | -                  | 3301               | 3168                |
| 125 C       | 0.979          | 872              | -                  | -                  | 2453                |

The schematic decides every case (D1). The extracted netlist decides none at 1 mV. The times of D3 and
D4 lie beyond the 2.5 ns evaluate phase, so OUTP toggles only after CLK has fallen, and at -40 C it keeps
the preset state even at 10 mV. The decision-time row
of the specification is therefore missed by the layout as drawn.

## 3. Energy

The energy per decision at tt, 1.8 V, 27 C and the high end of the common-mode range (1.166 V) is listed
below for eight decisions.

| Run          | VDD, fJ | VDD_CLK, fJ | Total, fJ | Wrong decisions |
|--------------|---------|-------------|-----------|-----------------|
| E1 schematic | 220.1   | 19.7        | 239.8     | 0 of 8          |
| E2 extracted | 385.7   | 79.4        | 465.1     | 4 of 8          |

The extracted netlist takes 1.94 times the schematic's energy, and the clock supply four times, because
CLKI and CLKB now carry their wire. Half its decisions are wrong, as in section 2.

## 4. Cause

The extracted netlist holds the wiring capacitance listed below, summed over every capacitor on each net.
The pair cells alone were extracted flat in Magic with every coupling capacitor kept, as the coupling
tests extract a pair, and their share is given beside it.

| Net        | Whole layout, fF | In the pair cells, fF                        |
|------------|------------------|----------------------------------------------|
| X, Y       | 19.85            | 18.12 (input pair 11.77, nfet latch 6.35)     |
| LP, LN     | 15.85, 15.69     | 11.32 (nfet latch 6.15, pfet latch 5.17)      |
| TAIL       | 18.77            | 17.18 (input pair)                           |
| CLKI       | 9.97             |                                              |

Most of the load on the amplifier's internal nodes is the routing of bm::pair itself, a metal2 track
for every net across the whole row and a metal1 spine at each row end. At the small latch devices of
design C (w 0.8 and 0.42 um) that load leaves the outputs undecided within the evaluate phase. The routing that layout/sa_top.tcl adds in the parent is about
2 fF on X and Y and 4 fF on LP and LN. The sizing has to carry this wiring before the decision-time and
energy rows can be met on the layout.
