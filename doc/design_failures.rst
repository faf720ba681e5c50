Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Input-pair segments with a tail each
    With a tail current source per segment, the low range scaled the pair's
    current by 1/16 instead of 1/4, because IB already falls by four. The four
    segments now share one tail and the three switched segments are cut off at
    their sources.

Boosters without compensation
    With no capacitance on the booster outputs, the differential booster
    loops read -5 to 31 degrees of margin at tt. MIM capacitors on the booster
    outputs raise every margin above 50 degrees, at the cost of more excess
    phase in the main OTA.

Node capacitance below plan
    The first biquad read f0 = 30.7 MHz at code 0 and a code span of 2.96,
    because the OTA ports and switches carry less parasitic capacitance than
    the 0.4 pF planned, so C0 was 1.63 pF. The fixed MIM on both nodes was
    raised by about 0.33 pF to bring C0 to 2.0 pF.

Excess phase raises Q
    The OTAs lag 1.2 to 1.9 degrees at 25 MHz, so the first biquad read
    Q = 6.52 at code 0 in the high range (limit 6.5).

CMFB loop probed with both nodes held
    The first ``cmfb_loop`` held every other CMFB control, including the other
    node's. With V1 and V2 both left without CM control, stray CM gains
    through G2 and G3 formed a false loop and the probe read positive
    feedback. Only the controls on the node under test are held now.

OTA bias slower than the bias slot
    The OTA's IB node is pulled to VDD in sleep and must fall about 0.8 V
    onto the gates of every PMOS mirror with 10 uA, which takes about 100 ns.
    HOLD fell after 80 ns, before the CMFB and boosters were biased, and the
    output CM ran to 1.3 V before it recovered, 227 mV off at READY. The high
    range's bias slot was lengthened, and the bias now sinks an extra 10 uA
    from every IB pin while HOLD is high, so the mirror gates leave VDD about
    twice as fast.

Wake slots at slow_cold
    At code 31 after a short sleep the node CM at READY was still 15 mV from
    its settled value at slow_cold with 7 bias and 6 settle cycles. Splits of
    the 14 cycles that fit in 300 ns were tried: 7 and 7 gave 13.3 mV, 5 and 9
    gave 10.05 mV, 4 and 10 left the OTAs unbiased at HOLD (125 mV). The
    design keeps 5 and 9 cycles, and the row stays open at slow_cold; the
    remaining error is the CMFB offset of about 20 mV, which the node must
    travel after HOLD at the slowest CM loop (code 31).

Precharge switches and VCM
    When HOLD fell at code 31, where no off plate loads VCM, the precharge
    divider's bottom switch stayed on after the top one and pulled VCM to
    0.16 V. The divider now reaches VCM through one transmission gate, its
    supply switches turn off some 30 ns later through gate resistors, and a
    1 pF MIM decouples VCM.

Ring-down fit misled by the step
    The first ring-down fit took a 0.07 mV glitch at the input step as its
    first peak and read Q = 10.7 from a ringing of Q = 6.2. The fit now works
    on half-cycle swings from the largest one onwards, which also cancels the
    settled offset.

Bias sleep leakage
    Minimum-length standard PMOS devices leak about 25 nA/um at fast_hot, so
    the first bias drew 1.05 uA in sleep. Every device with VDD across it in
    sleep is now 0.5 um long and a standard PMOS blocks the resistor branch.

VCM step at the end of HOLD
    The precharge divider's switches overlapped when HOLD fell and moved VCM
    by 35 to 40 mV. A separate NOR now drives the bottom switch, which leaves
    4 mV.
