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
junction areas and estimated wire loads) in ngspice, from one whole
`signoff run signoff/basetile.toml` at tt, slow_cold (ss, 1.62 V, -40 C, R and
C high) and fast_hot (ff, 1.98 V, 85 C, R and C low), with 8 fixed-seed
mismatch samples at tt for the code steps. The worst value over every corner
and every printed line is shown, with the corner where it occurs. No figure
comes from the model or an extracted layout yet, since neither is built.

| figure | limit | worst | where | bench |
|---|---|---|---|---|
| f0 at code 0, high range | at least 25 MHz at tt | 25.22 MHz | tt | biquad_ac |
| f0 at code 31, high range | at most 10 MHz at tt | 9.65 MHz | tt | biquad_ac |
| f0 at code 0, low range | at least 6.25 MHz at tt | 6.364 MHz | tt | biquad_ac |
| f0 at code 31, low range | at most 2.5 MHz at tt | 2.436 MHz | tt | biquad_ac |
| high range span holds 16 MHz (code 0 / code 31) | at least / at most 16 MHz | 18.02 / 12.93 MHz | slow_cold / fast_hot | biquad_ac |
| low range span holds 4 MHz (code 0 / code 31) | at least / at most 4 MHz | 4.529 / 3.267 MHz | slow_cold / fast_hot | biquad_ac |
| largest code step, high / low range | 0 to 6 % | 5.30 / 5.28 % | slow_cold | biquad_ac |
| largest code step with mismatch, high / low | 0 to 6 % | 5.25 / 5.24 % | tt sample 8 | biquad_ac |
| Q at code 0 / 31, high range | 3.5 to 6.5 | 5.54 / 5.16 | fast_hot | biquad_ac |
| Q at code 0 / 31, low range | 3.5 to 6.5 | 4.93 / 5.11 | tt / slow_cold | biquad_ac |
| OTA DC gain, high / low range | at least 60 dB | 79.3 / 83.6 dB | fast_hot | ota_ac |
| booster loop phase margin, high / low | at least 50 deg | 55.2 / 56.1 deg | tt / fast_hot | booster_loop |
| CMFB node loop phase margin, high / low | at least 55 deg | 71.9 / 74.8 deg | fast_hot / slow_cold | cmfb_loop |
| bias start-up, slowest case | at most 150 ns | 68.8 ns | slow_cold | bias_startup |
| wake, ENABLE to READY, high / low range | at most 300 / 1000 ns | 290.8 / 890.8 ns | slow_cold | system_high, system_low |
| CM error at READY, high range | at most 10 mV | 10.05 mV (missed) | slow_cold | system_high |
| CM error at READY, low range | at most 10 mV | 7.6 mV | tt | system_low |
| sleep current, high / low range | at most 2 uA | 1.943 / 1.942 uA | fast_hot | system_high, system_low |
| supply current, high / low range | at most 1.6 / 0.5 mA at tt | 0.622 / 0.183 mA | tt | system_high, system_low |
| Q from the ring-down, high / low range | 3.5 to 6.5 | 5.53 / 4.93 | fast_hot / tt | system_high, system_low |
| wake, high range (stretch) | at most 150 ns | 290.8 ns (missed) | slow_cold | system_high |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | sequencer_tb |

The whole run took 20 minutes on 8 cores, with the three planted faults. Rows
not yet met and parts not yet built (the drawn OTA, the Verilog-A model, the
sequencer's OpenROAD flow and their rows) are listed in `signoff/pending`.

## Set-up and use

The tools come with the machine image: ngspice 45, Yosys with read_slang,
Icarus Verilog 13, tclsh 8.6 with tcllib, the SKY130 kit under `$PDK_ROOT`,
and `signoff`. On a fresh machine:

```
make          # builds the sequencer netlist, runs the whole tile at tt in both ranges
make test     # the project's tests: measurement scripts, netlist writer, sequencer bench
```

`make signoff` runs the whole sign-off (`signoff run signoff/basetile.toml`),
which takes about 20 minutes on 8 cores. `.ci/run` installs what it needs and runs the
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
