.subckt bbpd vddd vss clk d db q qb
* INPUT DELAY
* The sense amplifier settles its decision some 45 ps after the reference edge; an equal delay
* in the data inputs brings the decision threshold back to the reference edge.
XRD d dd vss rppd w=0.5u l=62u b=0 $ 32 kohm and the input gate: trims the offset to zero
XRDB db ddb vss rppd w=0.5u l=62u b=0 $ equal to XRD
* SENSE AMPLIFIER
XMT tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, as wide as one input
XMD xd dd tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ input pair, gm for 1 ps
XMDB xdb ddb tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ input pair
XMLN od odb xd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch nmos, half the input
XMLNB odb od xdb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch nmos
XMLP od odb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch pmos, holds the result
XMLPB odb od vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ latch pmos
XMR od clk vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset, small so it lets go early
XMRB odb clk vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset
* ISOLATION INVERTERS
* Both outputs see the same load whatever the held result; a latch gate on them gave 8 ps of memory.
XMSN set od vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on od
XMSP set od vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast rise into the set device
XMCN clear odb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to XMSN
XMCP clear odb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to XMSP
* HOLDING LATCH
XMQN q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper nmos
XMQP q qb vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives 2 gates and 10 fF up
XMQBN qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper nmos
XMQBP qb q vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same load on qb
XMSET qb set vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ overpowers the keeper pmos 4 to 1
XMCLR q clear vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ equal to XMSET
.ends
