.subckt dco_wires vss r0 r90 r180 r270 tail_a tail_b

* RING NODES
C0 r0 vss 6f $ cell to cell and to the phase buffer, about 40 um
C90 r90 vss 6f
C180 r180 vss 6f
C270 r270 vss 6f

* TAILS
CTA tail_a vss 10f $ bank and prop drains spread over the bank row
CTB tail_b vss 10f

.ends
