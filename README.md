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

Every figure below comes from one run of `.ci/run` on a clean clone of commit
6f27972, which ended at 00:53 UTC on 2026-12-24 (17 min 45 s on 8 cores), that is one whole `signoff run signoff/basetile.toml` and one
`signoff run signoff/ota.toml` in ngspice, at tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C, R and C high) and fast_hot (ff, 1.98 V, 85 C, R
and C low), with 8 fixed-seed mismatch samples at tt for the code steps. The
worst value over every corner and every printed line is shown. "Drawn" means
that each `ota` in the bench is the C-only extraction of the drawn OTA (Magic's
netlist with its parallel fingers merged), while `ota_q`, the arrays, the bias
and the sequencer are schematics with junction areas and estimated wire loads.
No figure comes from the Verilog-A model, which is not built yet.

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
| drawn OTA alone, DC gain | at least 60 dB | 85.6 dB | fast_hot | ota_gain | drawn |
| booster loop phase margin, high / low | at least 50 deg | 56.1 / 53.95 deg | slow_cold / tt | booster_loop | drawn |
| CMFB node loop phase margin, high / low | at least 55 deg | 62.9 / 60.2 deg | fast_hot | cmfb_loop | drawn |
| OTA start-up, slowest case | at most 150 ns | 139.6 ns | slow_cold | bias_startup | drawn |
| wake, ENABLE to READY, high / low range | at most 300 / 1000 ns | 270.8 / 890.7 ns | slow_cold | system_high, system_low | drawn |
| CM at READY against settled, high / low range | at most 10 mV | 1.88 / 1.15 mV | slow_cold | system_high, system_low | drawn |
| sleep current, high / low range | at most 2 uA | 0.627 / 0.662 uA | fast_hot | system_high, system_low | drawn |
| supply current, high / low range | at most 1.6 / 0.5 mA at tt | 0.820 / 0.246 mA | tt | system_high, system_low | drawn |
| Q from the ring-down, high / low range | 3.5 to 6.5 | 4.77 to 5.18 / 4.69 to 4.93 | over the corners | system_high, system_low | drawn |
| wake, high range (stretch) | at most 150 ns | 270.8 ns (missed) | slow_cold | system_high | drawn |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | sequencer_tb | RTL |

The project holds these goals of its own beside the specification's rows:

| goal | bound | worst | where | bench |
|---|---|---|---|---|
| CM at READY against settled, high / low | at most 5 mV | 1.88 / 1.15 mV | slow_cold | system_high, system_low |
| slope of the node CM in the settled window, high / low | at most 20 mV/us | 0.80 / 9.21 mV/us | slow_cold | system_high, system_low |
| settled node CM against VCM, high / low | at most 10 mV | 18.2 / 18.2 mV (missed) | slow_cold / fast_hot | system_high, system_low |
| VCM at READY against settled, high / low | at most 1 mV | 0.22 / 0.03 mV | slow_cold | system_high, system_low |
| sleep current | at most 1 uA | 0.662 uA | fast_hot | system_high, system_low |
| array bit weights against the code span | 0.97 to 1.03 | 0.9997 to 1.0028 | fast_hot | cap_array_ac |
| OTA start-up, high range, inside the interface rule | at most 50 ns at slow_cold | 83.6 ns (missed) | slow_cold | bias_startup |
| one run of a bench | at most 7 minutes | 663 s (missed) | system_low at slow_cold | all |
| all runs of one CI | at most 90 CPU-minutes | 88.0 (91.1 and 93.8 in the CIs of 3221a05 and de02c89, same benches, missed) | the run above | all |

The cost of that sign-off is in doc/cost.rst, written by `make cost` from its
run folders: each bench's slowest run, its number of runs and the sum. Two
benches run past 7 minutes there, system_low (663 s at slow_cold) and
system_high (423 s at tt), so on a host three times slower both would still
hit their 20-minute time-out (system_low would need about 33 minutes). The
causes and the attempts are in doc/design_failures.rst ("System transients
over their run time").

Outside CI, `make crossings` ran each block's shortest bench at four crossed
corners and `make mismatch` ran the system benches, ota_ac and booster_loop
with 8 fixed seeds at tt (doc/crossings.rst, doc/mismatch.rst). Both ran before
the drawn OTA's fingers were merged, which leaves the figures at the corners
unchanged but moves the mismatch draws. At the crossings every wake, sleep,
supply, gain, loop and Q figure holds; the settled node CM reaches 53.4 mV at
ff, 85 C, 1.62 V, and the high-range start-up 63.0 ns at ss with R and C low,
against the project's goals. Under mismatch one booster CM loop per sample has
no 0 dB crossing and the OTA's output CM lies up to 53 mV from VCM. In CI's
mismatch samples of biquad_ac, sample 3 reads Q up to 12.2 in the low range,
because GQ's booster_n output rails; Q is judged at the corners only. The two
crossing misses stay in `signoff/pending` under the goal rows; no sign-off row
judges the mismatch samples, so those misses are recorded in doc/mismatch.rst
and doc/design_failures.rst.

The drawn OTA covers 29,408 um2 (ota.area_um2) and its extraction holds
1,979 fF of wiring capacitance (ota.wiring_fF); Magic and KLayout find no DRC
error and netgen matches it to its schematic. The open items, among them the
missed goals, the Verilog-A model and the sequencer's OpenROAD flow, are listed
with their reasons in `signoff/pending`. The datasheet is not written yet.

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

## Set-up and use

The tools come with the machine image: ngspice 45, Magic, netgen, KLayout,
Yosys with read_slang, Icarus Verilog 13, tclsh 8.6 with tcllib, the SKY130 kit
under `$PDK_ROOT`, and `signoff`. On a fresh machine:

```
make          # builds the sequencer netlist and the drawn OTA, runs the whole tile at tt in both ranges
make test     # the project's tests: measurement scripts, loop cut, tables, sequencer bench
```

`make` ends with a table of the tile's figures at tt in both ranges (wake, CM
at READY, f0 and Q from the ring-down, supply and sleep current), read from the
two whole-tile runs under `build/tile`. On a clean clone on 8 cores it took
9 min 0 s, set by system_low, against the project's goal of 7 minutes, which
it misses (doc/design_failures.rst, "System transients over their run time").

`make signoff` runs the whole sign-off of both configurations, and `make cost`
then writes doc/cost.rst from its run folders. `.ci/run`
installs what it needs and runs the build, the tests and every configuration in
`signoff/`. Two recorded sweeps run outside CI and write their tables into
`doc/`, failures too:

| target | what it runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at ss, -40 C, 1.98 V; ff, 85 C, 1.62 V; ss with R and C low; ff with R and C high | doc/crossings.rst |
| `make mismatch` | system_high, system_low, ota_ac and booster_loop with 8 fixed seeds at tt | doc/mismatch.rst |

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
| INP, INN | input | differential input, biased at VCM (VDD/3) |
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

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: ota, ota_q, booster_n, booster_p, cmfb, cap_array, bias, biquad, basetile |
| layout/ | the drawn OTA's Magic script and its make fragment |
| rtl/ | sequencer.sv and its make fragment |
| benches/ | ngspice decks and command benches of the sign-off |
| scripts/ | synthesis, gate netlist writer, loop cut, finger merge, measurement post-processors, tables, sign-off cost |
| signoff/ | configurations, locked limits, open list |
| sweeps/ | configurations of the recorded crossing and mismatch sweeps |
| tests/ | tests of the scripts, the sequencer bench, planted faults |
| doc/ | design review, design failures, crossings, mismatch, sign-off cost, layout picture |
