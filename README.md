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

Every figure below comes from the schematic (transistor-level SPICE with
junction areas and estimated wire loads) in ngspice, through
`signoff sim signoff/basetile.toml BENCH --corner CORNER`, the same decks that
`signoff run` judges. No figure comes from the model or an extracted layout
yet, since neither is built. Where three values are given they are tt /
slow_cold / fast_hot; the worst value over all printed lines is shown.

| figure | limit | result | bench | corners |
|---|---|---|---|---|
| f0 at code 0, high range | at least 25 MHz at tt | 25.22 MHz | biquad_ac | tt |
| f0 at code 31, high range | at most 10 MHz at tt | 9.65 MHz | biquad_ac | tt |
| f0 at code 0, low range | at least 6.25 MHz at tt | 6.364 MHz | biquad_ac | tt |
| f0 at code 31, low range | at most 2.5 MHz at tt | 2.436 MHz | biquad_ac | tt |
| largest code step, high / low range | 0 to 6 % | 5.23 / 5.22 % | biquad_ac | tt |
| largest code step, 8 mismatch samples | 0 to 6 % | 5.24 % | biquad_ac | tt |
| Q at code 0 / 31, high range | 3.5 to 6.5 | 5.17 / 5.13, 5.13 / 5.16, 5.54 / 5.16 | biquad_ac | tt, slow_cold, fast_hot |
| Q at code 0 / 31, low range | 3.5 to 6.5 | 4.93 / 5.03, 4.95 / 5.11, 4.97 / 5.08 | biquad_ac | tt, slow_cold, fast_hot |
| OTA DC gain, lowest of both types | at least 60 dB | 90.6, 93.5, 79.3 dB | ota_ac | tt, slow_cold, fast_hot |
| booster loop phase margin, lowest of 16 | at least 50 deg | 55.2, 56.3, 56.1 deg | booster_loop | tt, slow_cold, fast_hot |
| CMFB node loop phase margin, lowest | at least 55 deg | 73.5 deg at tt, at least 71.9 at the corners | cmfb_loop | all three |
| bias start-up, slowest case | at most 150 ns | 50.5, 68.8 ns | bias_startup | tt, slow_cold |
| wake, ENABLE to READY, high / low range | at most 300 / 1000 ns | 290 / 890 ns | system_high, system_low | all three |
| CM error at READY, high range | at most 10 mV | 4.3, 10.05 (missed), 3.4 mV | system_high | tt, slow_cold, fast_hot |
| CM error at READY, low range | at most 10 mV | 7.7, 4.1, 3.7 mV | system_low | tt, slow_cold, fast_hot |
| sleep current, high / low range | at most 2 uA | 1.94 / 1.94 uA at fast_hot | system_high, system_low | all three |
| supply current, high / low range | at most 1.6 / 0.5 mA at tt | 0.622 / 0.183 mA | system_high, system_low | tt |
| Q from the ring-down, high / low range | 3.5 to 6.5 | 5.23 / 4.93 at tt | system_high, system_low | all three |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | sequencer_tb | Icarus |

Rows not yet met or not yet built are listed in `signoff/pending`.

## Set-up and use

The tools come with the machine image: ngspice 45, Yosys with read_slang,
Icarus Verilog 13, tclsh 8.6 with tcllib, the SKY130 kit under `$PDK_ROOT`,
and `signoff`. On a fresh machine:

```
make          # builds the sequencer netlist, runs the whole tile at tt in both ranges
make test     # the project's tests: measurement scripts, netlist writer, sequencer bench
```

`make signoff` runs the whole sign-off (`signoff run signoff/basetile.toml`),
which takes several minutes. `.ci/run` installs what it needs and runs the
build, the tests and every configuration in `signoff/`.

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
| rtl/ | sequencer.sv and its make fragment |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | synthesis, gate netlist writer, loop-break copies, measurement post-processors |
| signoff/ | configuration, locked limits, open list |
| tests/ | tests of the scripts, the sequencer bench, planted faults |
| doc/ | design review and design failures |
