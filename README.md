# basetile

basetile is the configurable analog block of a field-programmable analog array
for a software-defined radio chip. It is a fully differential gm-C band-pass
biquad with Q = 5, whose centre frequency tunes by a 5-bit capacitor code over
10 to 25 MHz (high range) and 2.5 to 6.25 MHz (low range). It sleeps between
bursts and raises READY after wake-up. It is built in SKY130 with 1.8 V devices
for 1.62 to 1.98 V and -40 to 85 C.

Its four OTAs are fully differential folded-cascode amplifiers with gain
boosting: a PMOS-input auxiliary amplifier regulates the NMOS cascodes and an
NMOS-input one the PMOS cascodes, each with its own common-mode control, and
every OTA has a continuous-time resistor-averaging CMFB.

```
        INP/INN                                    OUTP/OUTN (= V1)
           |                                            ^
     [ota_q G1]---+--> V1 ---+-------------+-----------+
                  |    [cap_array C1]      |
     [ota_q GQ]<--+ (V1 onto V1, crossed)  |
     [ota   G3]<------- V2 (crossed)       +--> [ota G2] --> V2 --[cap_array C2]

  [bias] --> IB1..IB4, VCM          [sequencer] --> BIAS_EN, HOLD, RANGE_Q, READY
```

## Results

The datasheet, doc/datasheet.rst, gives every figure of the sign-off with its
limit, least, typical and greatest value and its source, the pins and
interface rules, the curves and a noise estimate.

The bias and the boosters were redesigned at commit 8202371, and the bias
core's units were widened at commit 0959735, so that its current falls less at
1.62 V. A whole `signoff run` of both configurations on 0959735 gave basetile
SIGNOFF OPEN with only signoff/pending open, ota SIGNOFF PASS and faults 4 of
4. Its figures are in doc/datasheet_figures.rst. `.ci/run` on a clean clone
of 9a65076, which adds documents and a cost comment to it, gave the same
figures and verdicts in 18 min 26 s on 8 cores: 90.4 CPU-minutes, slowest
run 421 s (system_low at slow_cold, 1 s over the project's 7 minutes),
doc/cost.rst. The figures that moved against the table below are these:

| figure | limit | sign-off of 0959735 | worst at | bench | netlist |
|---|---|---|---|---|---|
| Q at code 0 / 31, high range, ff, 1.62 V, 85 C | 3.5 to 6.5 (project) | 6.27 / 5.03 | fast_hot at 1.62 V | biquad_ac | drawn |
| Q at code 0 / 31, low range, ff, 1.62 V, 85 C | 3.5 to 6.5 (project) | 5.00 / 5.17 | fast_hot at 1.62 V | biquad_ac | drawn |
| Q at code 0, high range, over the corners | 3.5 to 6.5 | 4.78 to 5.48 | fast_hot | biquad_ac | drawn |
| f0 spread over 8 tt samples (sigma/mean), high / low range | at most 2 % (project) | 2.26 / 2.72 % (missed; 5.0 / 7.2 % before 8202371) | tt | biquad_ac | drawn |
| Q at both end codes in every one of 8 tt samples | 3.5 to 6.5 (project) | 4.443 to 5.823 | tt | biquad_ac | drawn |
| f0 at code 0 in every tt sample, high / low range | at least 25 / 6.25 MHz (project goal) | 24.72 / 6.11 MHz (missed in 1 and 3 of 8) | tt | biquad_ac | drawn |
| f0 at tt, high range, code 0 / code 31 | at least 25 / at most 10 MHz | 25.74 / 9.65 MHz | tt | biquad_ac | drawn |
| f0 at tt, low range, code 0 / code 31 | at least 6.25 / at most 2.5 MHz | 6.42 / 2.42 MHz | tt | biquad_ac | drawn |
| OTA start-up, slowest case | at most 150 ns | 133.5 ns | slow_cold | bias_startup | drawn |
| settled node CM against VCM | at most 10 mV (project) | 16.2 / 19.9 mV (missed) | slow_cold / fast_hot | system_high, system_low | drawn, routed |
| model f0 against the transistors | at most 3 % | 1.07 % | slow_cold | model | model against drawn |

The table below is still the one from the earlier design. Every figure in it comes from one run of `.ci/run` on a clean clone of commit
a4179c3, whose last run ended at 10:48 UTC on 2026-12-24 (14 min 20 s on
8 cores, alone on the host), that is one whole `signoff run signoff/basetile.toml` and one
`signoff run signoff/ota.toml`, at tt (1.8 V, 27 C), slow_cold (ss, 1.62 V,
-40 C, R and C high) and fast_hot (ff, 1.98 V, 85 C, R and C low), with 8
fixed-seed mismatch samples at tt for the code steps. The worst value over
every corner and every printed line is shown. In the netlist column, "drawn"
means that each `ota` in the bench is the C-only extraction of the drawn OTA
(Magic's netlist with its parallel fingers merged), and "drawn, routed" that
the sequencer is also the C-only extraction of its routed layout, while
`ota_q`, the arrays and the bias are schematics with junction areas and
estimated wire loads. "Routed" figures come from OpenSTA and the detailed
router on the routed sequencer. The CI of 1a3581c, from which the datasheet
and doc/model.rst are drawn, gave the same table to every printed digit. "Model" figures come from the Verilog-A model,
characterised in the same bench from the drawn `ota` and the schematic
`ota_q`, arrays and bias at the corner (doc/model.rst).

| figure | limit | worst | where | bench | netlist |
|---|---|---|---|---|---|
| f0 at code 0, high range | at least 25 MHz at tt | 25.80 MHz | tt | biquad_ac | drawn |
| f0 at code 31, high range | at most 10 MHz at tt | 9.711 MHz | tt | biquad_ac | drawn |
| f0 at code 0, low range | at least 6.25 MHz at tt | 6.489 MHz | tt | biquad_ac | drawn |
| f0 at code 31, low range | at most 2.5 MHz at tt | 2.450 MHz | tt | biquad_ac | drawn |
| high range span holds 16 MHz (code 0 / code 31) | at least / at most 16 MHz | 18.05 / 13.18 MHz | slow_cold / fast_hot | biquad_ac | drawn |
| low range span holds 4 MHz (code 0 / code 31) | at least / at most 4 MHz | 4.511 / 3.344 MHz | slow_cold / fast_hot | biquad_ac | drawn |
| largest code step, high / low range | 0 to 6 % | 5.52 / 5.48 % | slow_cold | biquad_ac | drawn |
| largest code step with mismatch, high / low | 0 to 6 % | 5.42 / 5.39 % | tt sample 2 | biquad_ac | drawn |
| Q at code 0 / 31, high range | 3.5 to 6.5 | 4.72 to 5.15 / 4.68 to 4.77 | over the corners | biquad_ac | drawn |
| Q at code 0 / 31, low range | 3.5 to 6.5 | 4.69 to 4.91 / 5.05 to 5.13 | over the corners | biquad_ac | drawn |
| OTA DC gain, high / low range | at least 60 dB | 85.6 / 87.3 dB | fast_hot | ota_ac | drawn |
| drawn OTA alone, DC gain, at the bias cell's current and 10 % either side | at least 60 dB | 85.4 dB | fast_hot | ota_gain | drawn |
| booster loop phase margin, high / low | at least 50 deg | 56.1 / 53.95 deg | slow_cold / tt | booster_loop | drawn |
| CMFB node loop phase margin, high / low | at least 55 deg | 62.9 / 60.2 deg | fast_hot | cmfb_loop | drawn |
| OTA start-up, slowest case | at most 150 ns | 139.6 ns | slow_cold | bias_startup | drawn |
| wake after the ramp, ENABLE to READY, high / low range | at most 300 / 1000 ns | 272.4 / 892.4 ns | slow_cold | system_high, system_low | drawn, routed |
| CM at READY against settled, high / low range | at most 10 mV | 1.62 / 0.18 mV | slow_cold | system_high, system_low | drawn, routed |
| sleep current, high / low range | at most 2 uA | 0.634 / 0.166 uA | fast_hot | system_high, system_low | drawn, routed |
| supply current, high / low range | at most 1.6 / 0.5 mA at tt | 0.815 / 0.241 mA | tt | system_high, system_low | drawn, routed |
| Q from the ring-down, high / low range | 3.5 to 6.5 | 4.77 to 5.18 / 4.69 to 4.93 | over the corners | system_high, system_low | drawn, routed |
| wake, high range (stretch) | at most 150 ns | 272.4 ns (missed) | slow_cold | system_high | drawn, routed |
| model f0 against the transistors, every code and range | at most 3 % | 0.682 % | slow_cold | model | model against drawn |
| two-tone IM3, 50 mV tones at code 16, high range (stretch) | at most -40 dBc | -13.7 dBc (missed; -18.0 at tt) | slow_cold | model | model |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus, RTL and routed netlist | sequencer_tb | RTL |
| sequencer setup / hold slack, slow corner, 5 % derate | at least 0 ns | 5.824 / 0.899 ns | ss_n40C_1v60 | sequencer_flow | routed |
| sequencer setup / hold slack, fast corner, 5 % derate | at least 0 ns | 7.460 / 0.299 ns | ff_100C_1v95 | sequencer_flow | routed |
| sequencer routing violations | 0 | 0 | detailed route | sequencer_flow | routed |

The project holds these goals of its own beside the specification's rows:

| goal | bound | worst | where | bench |
|---|---|---|---|---|
| CM at READY against settled, high / low, both wakes | at most 5 mV | 1.62 / 1.10 mV | slow_cold | system_high, system_low, system_low_rewake |
| slope of the node CM in the settled window, high / low | at most 20 mV/us | 0.74 / 9.28 mV/us | slow_cold | system_high, system_low, system_low_rewake |
| settled node CM against VCM, high / low | at most 10 mV | 18.2 / 18.2 mV (missed) | slow_cold / fast_hot | system_high, system_low, system_low_rewake |
| VCM at READY against settled, high / low | at most 1 mV | 0.10 / 0.02 mV | slow_cold / fast_hot | system_high, system_low, system_low_rewake |
| sleep current, after the ramp and after a burst | at most 1 uA | 0.650 uA | fast_hot | system_high, system_low, system_low_rewake |
| gated CLK edges to HOLD's fall / to READY, every wake, high / low | exactly 6 / 14, 25 / 45 | 6 / 14, 25 / 45 | every corner | system_high, system_low, system_low_rewake |
| wake after a short sleep, low range (locked limits applied) | at most 1000 ns, CM at most 10 mV | 892.3 ns, 1.10 mV | slow_cold | system_low_rewake |
| array bit weights against the code span | 0.97 to 1.03 | 0.9997 to 1.0028 | fast_hot | cap_array_ac |
| OTA start-up, high range, inside the interface rule | at most 50 ns at slow_cold | 83.6 ns (missed) | slow_cold | bias_startup |
| model Q against the transistors, end codes | at most 10 % | 5.75 % | fast_hot | model |
| model f0 at the end codes holds 16 / 4 MHz | as the tune rows | 18.03 / 13.23, 4.499 / 3.352 MHz | slow_cold / fast_hot | model_alone |
| model Q at the end codes | 3.5 to 6.5 | 4.57 to 5.11 | over the corners | model_alone |
| one run of a bench | at most 7 minutes | 366 s | system_low at slow_cold | all |
| all runs of one CI | at most 120 CPU-minutes | 70.8 | the run above | all |

The cost of that sign-off is in doc/cost.rst, written by `make cost` from its
run folders: each bench's slowest run, its number of runs and the sum. All
runs took 70.8 CPU-minutes, of which the model's benches and fault took 6.4.
The slowest runs are the system benches at slow_cold: system_low (366 s),
system_high (356 s) and system_low_rewake (341 s), inside the project's 7
minutes. In the CI of 1a3581c on the same host, an hour earlier, the same
runs took 444 to 446 s. A helper's short noise runs overlapped the start of
that CI; whether they or other load on the host made the difference was not
established. On a host
three times slower system_low would need about 18 minutes, near its 20-minute
time-out. The low range's scenario runs as two decks side by side,
and its CODE step outside CI (doc/design_failures.rst, "Whole-tile transients
with the routed sequencer").

Outside CI, on this design, `make mismatch` ran the system benches, ota_ac
and booster_loop with 8 fixed seeds at tt, `make convergence` reran its
sample 5 of both low-range decks at reltol = 1e-4, and `make code-step` ran
the low range's CODE step at the three corners (doc/mismatch.rst,
doc/code_step.rst). Every wake of every sample reaches READY on its count,
and every figure of the convergence run holds but the sleep current after
the ramp, which reads 3.7 % apart (0.122 against 0.127 uA). Under mismatch
one booster CM loop per sample has no 0 dB crossing, the OTA's output CM
lies up to 23.5 mV from VCM and the tile's settled node CM up to 39.0 mV. In
CI's mismatch samples of biquad_ac, f0 spreads with a standard deviation of
5.0 % (high range) and 7.2 % (low range) of its mean, and sample 3 reads Q up
to 12.2 in the low range, because GQ's booster_n output rails; no row judges
f0 or Q under mismatch. `make crossings` ran on commit 0959735
(doc/crossings.rst). At its four crossed corners every wake, sleep, supply,
gain, loop and Q figure held, and at the eight other crossings of supply and
temperature for tt, ss and ff devices, where biquad_ac alone runs, every f0
and Q figure held. Q lies within 4.33 to 6.27, the highest at code 0 of the
high range at ff, 1.62 V, 85 C, where project rows hold it in CI. The settled node CM reached 49.1 mV at ff, 85 C, 1.62 V,
and the high-range start-up 76.3 ns at ss, -40 C, 1.98 V, against the
project's goals. Every miss stands in `signoff/pending` with its figure.

The drawn OTA covers 29,408 um2 (ota.area_um2) and its extraction holds
1,979 fF of wiring capacitance (ota.wiring_fF); Magic and KLayout find no DRC
error and netgen matches it to its schematic. The open items, among them the
missed goals, are listed with their reasons in `signoff/pending`.

The model's two-tone IM3 was compared with a transistor two-tone at tt, code
16 of the high range (`make model-linearity`, doc/model.rst): -18.0 / -20.4
dBc against -17.4 / -20.2 dBc for 50 mV tones, -45.1 / -43.0 against -47.1 /
-46.7 dBc for 10 mV tones. The noise is an estimate from `.noise`
(`make noise`, doc/noise.rst): 185 nV/rtHz at the output at f0 at code 16 in
the high range at tt and a 42.0 dB dynamic range for a 50 mV tone over the
passband's noise.

## The drawn OTA

`ota` (core, both boosters, CMFB, HOLD switches) is drawn by one Magic Tcl
script, `layout/ota.tcl`, from the kit's device generators. Devices sit in two
rows on either side of one metal 3 channel, each terminal drops straight to its
net's track, and nets on both sides meet on metal 4. The input pair is
common-centroid (ABBA under the channel, BAAB over it, one orientation, dummies
at each row end, each device in its own well on its segment source), the
booster and CMFB pairs have dummies, and every MIM sits over the upper row.
`make layout` writes `build/layout/ota.gds`; `signoff/ota.toml` checks it
(Magic and KLayout DRC, netgen LVS, C-only extraction, DC gain of the drawn OTA
alone at every corner), and `signoff/basetile.toml` gives `ota` its layout, so
every bench that holds an `ota` simulates the extraction. Magic writes each
finger as its own transistor (292 with the dummies), so `make layout` takes
Magic's netlist through `signoff extract` and merges parallel fingers of equal
junctions into one instance with `m` and `mult` (scripts/merge_fingers.tcl, 142
transistors). The benches simulate that netlist, which signoff checks against
the schematic. Against the finger-by-finger netlist at tt, every printed figure
of system_high, booster_loop and cmfb_loop came out the same and those of
bias_startup and ota_ac within 0.05 %.

![layout of the drawn OTA](doc/layout.png)

`doc/layout.png` is generated by `make layout-png` (scripts/layout_png.py,
KLayout from `$PYTHON_EXE`).

## The sequencer

`rtl/sequencer.sv` releases the bias, then HOLD, then raises READY, counting
gated CLK edges: HOLD falls on edge 6 and READY rises on edge 14 in the high
range, 25 and 45 in the low range. Every flip-flop sits behind the pin gate
(one and2 of CLK and ENABLE, so nothing behind it toggles in sleep) and the
kit's clock gate `sky130_fd_sc_hd__dlclkp_1`, which stops their clock while
READY holds and RANGE is unchanged, so the counter's edges stay out of the
running filter.

`make netlists` takes it through the stock OpenROAD flow for sky130hd
(`flow/config.mk` and `flow/sequencer.sdc`: 50 MHz, a 5 % derate on both edges,
the slow ss_n40C_1v60 and fast ff_100C_1v95 Liberty). It then draws each pin
shape of the routed GDS on its metal (`flow/draw_pins.py`), writes the routed
netlist with `write_cdl` in the tile's port order (`flow/order_ports.tcl`),
checks the clock structure on the final netlist
(`scripts/check_sequencer_clocks.tcl`), and has signoff extract the GDS C-only
and match it to that netlist. `signoff/basetile.toml` gives `sequencer` that
layout, so the system decks simulate the routed sequencer with its junctions
and wires (969 transistors, 3,414 capacitors). `sequencer_flow` times the
routed design at the slow and the fast corner with OpenSTA and counts the
detailed router's violations. The Icarus bench runs on the RTL and on the
routed netlist with the kit's Verilog models.

Not checked: the routed GDS gets no Magic or KLayout DRC in the sign-off. A
drawn block's DRC runs in a configuration of kind analog with locked limits,
and none exists for the sequencer. The detailed router's own check counts 0
violations (`sequencer_routed_clean`).

## Set-up and use

The tools come with the machine image: ngspice 45, OpenVAF, Magic, netgen, KLayout,
Yosys with read_slang, OpenROAD with the stock flow under `$FLOW_HOME`, Icarus
Verilog 13, tclsh 8.6 with tcllib, the SKY130 kit under `$PDK_ROOT`, and
`signoff`. On a fresh machine:

```
make          # routes the sequencer, draws the OTA, runs the whole tile at tt in both ranges
make test     # the project's tests: measurement scripts, loop cut, tables, sequencer bench
```

`make` ends with a table of the tile's figures at tt in both ranges (wake, CM
at READY, f0 and Q from the ring-down, supply and sleep current), read from the
three whole-tile runs under `build/tile`. On a clean clone of
f331aaf on 8 cores, alone on the host, it took 7 min 31 s (of which the
three tile runs side by side took most), against the project's goal of 7
minutes, which it misses (signoff/pending).

`make model` compiles the Verilog-A model with OpenVAF into build/model.
`make signoff` runs the whole sign-off of both configurations, and `make cost`
then writes doc/cost.rst from its run folders. `make datasheet` then writes
the datasheet's table and curves from that sign-off's run folders with gnuplot,
which it installs from Debian if it is missing. `.ci/run`
installs what it needs and runs the build, the tests and every configuration in
`signoff/`. Recorded sweeps run outside CI and write their tables into
`doc/`, failures too:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at ss, -40 C, 1.98 V; ff, 85 C, 1.62 V; ss with R and C low; ff with R and C high; biquad_ac at the other crossings of supply and temperature for tt, ss and ff | doc/crossings.rst |
| `make mismatch` | system_high, system_low, system_low_rewake, ota_ac and booster_loop with 8 fixed seeds at tt | doc/mismatch.rst |
| `make convergence` | tt sample 5 of system_low and system_low_rewake again at reltol = 1e-4, against the run of `make mismatch` | doc/mismatch.rst |
| `make code-step` | system_low_code (the low range's CODE step 0 to 31 to 0) at tt, slow_cold and fast_hot | doc/code_step.rst |
| `make model-linearity` | the model's two-tone IM3 against the transistor biquad's at tt | doc/model.rst, doc/model_linearity.csv |
| `make noise` | `.noise` of the transistor biquad at codes 0, 16 and 31 in both ranges at the three corners | doc/noise.rst |

## Sign-off

`signoff` is a tool that this project needs: it judges the benches against the
locked limits of the specification at every corner. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the open list, `signoff/pending`, which CI prints. Every row not
yet met and every part of the specification not yet built stands there with
its reason.

## Pins and interface rules

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | differential input, biased at VCM (VDD/3), at most 50 mV peak differential |
| OUTP, OUTN | output | band-pass output (V1), drives one more ota_q and 30 fF |
| CODE4..CODE0 | input | tuning code; 0 gives the highest f0 |
| RANGE | input | 1 selects the high range |
| ENABLE | input | 0 is sleep |
| CLK | input | 50 MHz from the chip |
| READY | output | high when the filter has settled |

- ENABLE must be low while VDD ramps (the chip's power-on reset holds the
  controller), because the sequencer is reset only by ENABLE.
- ENABLE, RANGE and CODE are launched on the falling edge of CLK, so they change
  only while CLK is low. The first gated clock edge is then a whole pulse.
- A change of RANGE lowers READY and holds the outputs at VCM before the bias
  currents change. A change of CODE needs no sequencing.
- The differential input is at most 50 mV peak, in one tone or in each of two
  tones at band centre. A larger input can leave the filter oscillating with no
  input until ENABLE is taken low and high again.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: ota, ota_q, booster_n, booster_p, cmfb, cap_array, bias, biquad, basetile |
| model/ | the Verilog-A transconductor and the model biquad |
| layout/ | the drawn OTA's Magic script and its make fragment |
| rtl/ | sequencer.sv and its make fragment |
| flow/ | the sequencer's OpenROAD configuration, SDC, pin and port-order scripts |
| benches/ | ngspice decks and command benches of the sign-off |
| scripts/ | clock-structure check, loop cut, finger merge, measurement post-processors, tables, sign-off cost |
| signoff/ | configurations, locked limits, open list |
| sweeps/ | configurations of the recorded crossing, mismatch, CODE-step, linearity and noise sweeps |
| tests/ | tests of the scripts, the sequencer bench, planted faults |
| doc/ | datasheet and its curves, model, noise, design review, design failures, crossings, mismatch, sign-off cost, layout picture |
