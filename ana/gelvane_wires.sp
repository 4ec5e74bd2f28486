.subckt gelvane_wires vss ref_clk fb fbb q qb pa0 d2 d2b vc nbias pbias nbias_q hold_ring
* ESTIMATED ROUTES AT THE TOP LEVEL
* About 0.2 fF/um on Metal2-3 at minimum width; lengths from the floorplan sketch of the block diagram.
Cref_clk ref_clk vss 12f $ 60 um: receiver to detector, mux and logic
Cfb fb vss 6f $ 30 um: divider to detector and logic
Cfbb fbb vss 6f $ 30 um, routed beside fb
Cq q vss 8f $ 40 um: detector to proportional unit and logic
Cqb qb vss 2f $ 10 um, local
Cpa0 pa0 vss 8f $ 40 um: buffer to divider and mux
Cd2 d2 vss 6f $ 30 um: divider to counter and logic
Cd2b d2b vss 2f $ 10 um, local
Cvc vc vss 10f $ 50 um: DAC filter to both delay cells
Cnbias nbias vss 2f $ 10 um, local to the bias
Cpbias pbias vss 4f $ 20 um: bias to the bias path's driver
Cnbias_q nbias_q vss 10f $ 50 um: path to bank and proportional unit
Chold_ring hold_ring vss 4f $ 20 um: ref_watch, placed by the ring, to the ring's and div2's hold gates
.ends gelvane_wires
