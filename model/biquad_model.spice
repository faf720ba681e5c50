.subckt biquad_model INP INN OUTP OUTN V2P V2N c1=2p r1=1 c2=2p r2=1

* TRANSCONDUCTORS
* wired as in biquad; the cards g1_cell to g3_cell come from the characterisation
N1 INP INN OUTP OUTN g1_cell
Ngq OUTN OUTP OUTP OUTN gq_cell
Ng2 OUTP OUTN V2P V2N g2_cell
Ng3 V2N V2P OUTP OUTN g3_cell

* NODES
* Each side holds what the biquad puts on it outside the OTAs (arrays, fixed MIMs, wires) as
* one capacitor with the switches' resistance in series, both measured at the code.
C1p OUTP n1p {c1}
R1p n1p 0 {r1}
C1n OUTN n1n {c1}
R1n n1n 0 {r1}
C2p V2P n2p {c2}
R2p n2p 0 {r2}
C2n V2N n2n {c2}
R2n n2n 0 {r2}
.ends biquad_model
