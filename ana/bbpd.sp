.subckt bbpd vddd vss clk d db q qb
* Bang-bang phase detector: q = 1 when fb (d) rises before the reference (clk), i.e. the oscillator is fast.
* The reference and fb edges race through two like sensing pairs into a mutual-exclusion element (mutex), so the
* sense lag is common to both sides and tracks the transistor corner by construction; no resistor sets a delay.
* A CMOS input fires late on a slow edge, since near VDD/2 the devices are barely on (at ss, 1.14 V, -40 C the
* NMOS threshold is 0.52 V and carries 3 uA/um at VDD/2). Each pair therefore senses as low on the edge as the kit
* allows: a wide NMOS against a minimum PMOS, then a wide PMOS against a minimum NMOS, each lightly loaded.
* The clock side senses refrx's restoring output stage, whose edge has the same shape for any source edge, so the
* threshold no longer moves with the reference's slope. The divider's fb edge is slower than that clk edge in its
* upper half, more so at the slow corners; the fb side is trimmed with transistors only: a narrower first NMOS
* (later) and a small PMOS on fbb (earlier, more so at the slow corners). refrx's last inverter was then sized so
* that the threshold sits within 0.3 ps of zero at all 7 corners, both source edges (bbpd_tb, doc/failures.md).

* SENSING PAIRS
XMC1N ckn clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide: pulls ckn down as soon as clk is past the NMOS threshold
XMC1P ckn clk vddd vddd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: restores ckn while clk is low, barely fights the edge
XMC2N ck ckn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: resets ck, light load on ckn
XMC2P ck ckn vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ turns on once ckn is a PMOS threshold down
XMD1N dn d vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ TRIM: three quarters of XMC1N, fires later; sets the tt and ff centre with XMD3P
XMD1P dn d vddd vddd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to XMC1P
XMD2N dk dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ equal to XMC2N
XMD2P dk dn vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ equal to XMC2P
XMD3P dk db vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ TRIM: fbb's fall lifts dk from a PMOS threshold below the rail; 0.1 um moves the threshold 0.35 ps at ff, 0.8 ps at ss; 0.3 um with refrx's restoring output
* fbb: the same pair into a load equal to a mutex input, so the divider sees equal loads on fb and fbb
XMB1N bn db vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ as XMD1N
XMB1P bn db vddd vddd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMD1P
XMB2N bk bn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XMD2N
XMB2P bk bn vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMD2P
XMB4P bk d vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMD3P, so fb carries the gate that fbb does
XMBLN vss bk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate load as XMBN1
XMBLP vddd bk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate load as XMBP1
* window start on clk; an equal dummy on fb and on fbb
XMW1N wn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ window start, small pin load
XMW1P wn clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos
XMX1N dxn d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy, matches XMW1N on fb
XMX1P dxn d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy, matches XMW1P
XMB3N bxn db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fbb dummy, as XMX1N
XMB3P bxn db vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fbb dummy, as XMX1P

* MUTUAL EXCLUSION
* Two cross-coupled NANDs: the first request to rise pulls its output low and locks the other out. The request
* sits at the foot of each stack, the cross input at the top; both halves are drawn alike.
XMAP1 ga ck vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge from the request; 1 um against the 2 um stack puts the tie near mid-rail
XMAP2 ga gb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross pull-up, regenerates with XMAN2
XMAN2 ga gb xa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cross pull-down: loop gain for a fast resolution of a tie
XMAN1 xa ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ request device
XMBP1 gb dk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to XMAP1
XMBP2 gb ga vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to XMAP2
XMBN2 gb ga xb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XMAN2
XMBN1 xb dk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XMAN1

* METASTABILITY FILTER
* A grant rises only when its NAND output is a threshold below the other, so a tie gives no grant at all.
XMFAP gra ga gb vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ clk grant: source on the other NAND output, drives the write gate directly
XMFAN gra ga vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the grant low in a tie
XMFBP grb gb ga vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fb grant, equal to XMFAP
XMFBN grb gb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to XMFAN

* CAPTURE WINDOW
* The latch is written only from the reference edge until about 1 ns later: after that the mutex
* may change hands (fb falls while clk is still high) without touching q. win = not wn and not wdl.
XMW2N w1 wn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: keeps the long stages off wn, so the window opens fast
XMW2P w1 wn vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, twice the nmos
XMW3N w2 w1 vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel: sets the window length; q settles inside it at all 7 corners (bbpd_tb)
XMW3P w2 w1 vddd vddd sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long channel
XMW4N wdl w2 vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel, three inversions: wdl rises after the edge
XMW4P wdl w2 vddd vddd sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long channel
XMWNP1 wm wn vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR pull-up, series pair
XMWNP2 win wdl wm vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NOR pull-up
XMWNN1 win wn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR pull-down
XMWNN2 win wdl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR pull-down, closes the window

* HOLDING LATCH
* A small latch flips fast under the write stacks; separate output inverters drive q and qb.
XMLN sq sqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper nmos, small so the writes win
XMLP sq sqb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper pmos
XMLBN sqb sq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to XMLN
XMLBP sqb sq vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ equal to XMLP
XMSET sqb grb sw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fb grant sets sq (q = 1); a stack of two 2 um devices against the 0.5 um keeper pmos
XMSETW sw win vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ window device of the set stack
XMCLR sq gra cw vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clk grant clears sq (q = 0); equal to XMSET
XMCLRW cw win vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equal to XMSETW
* OUTPUT INVERTERS
XMQN q sqb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ q = not sqb: drives 2 kit inverters and 8 fF; decisions reach full swing in 0.37 to 0.50 ns at tt/ff
XMQP q sqb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the nmos, equal rise
XMQBN qb sq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ equal to XMQN, so sq and sqb carry equal loads
XMQBP qb sq vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ equal to XMQP
.ends
