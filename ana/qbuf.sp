.subckt qbuf vddd vss r0 r90 r180 r270 en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270

* STAGE A, PAIR 0/180
* Two current-mirror comparators, one for each sign of r0 - r180: sense0 pulls up through the mirror while r0
* is above r180 and down while r180 is above r0, so it flips near the crossing of the two nodes, whatever their
* common mode (single-ended inverters here turned each cell's common mode into edge time: 2.9 deg at tt with
* no mismatch, 7.5 deg in one mismatch draw). Both NMOS sources sit on vss.
XMN_ref0 mirror0 r0 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the pair's Vt mismatch (about 5 mV between the two) over the 2.7 V/ns differential slope is stage A's edge error; 2u gave 1.2 deg per 24 mV of common-mode difference between the cells, 4u 0.6; about 20 fF on each ring node (band 68: 598 MHz at tt, 615 with the inverters)
XMP_ref0 mirror0 mirror0 vddd vddd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode of the mirror, 2 x Lmin for its match
XMP_out0 sense0 mirror0 vddd vddd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 1 : 2 mirror: the rise through the mirror matches the fall through the NMOS (1 : 1 gave 45 % duty, 1 : 1.5 without the latch 46 to 48 %)
XMN_out0 sense0 r180 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the pair's other half, equal to the reference side
XMN_ref180 mirror180 r180 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_ref180 mirror180 mirror180 vddd vddd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_out180 sense180 mirror180 vddd vddd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN_out180 sense180 r0 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_latch0 sense0 sense180 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak: holds the pair complementary; 1u/1.5u raised the common-mode error from 0.6 to 0.9 deg per 24 mV, none let the sense rise follow each cell's edge (up to 5.7 deg)
XMP_latch0 sense0 sense180 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN_latch180 sense180 sense0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_latch180 sense180 sense0 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* ungated outputs; they also clock the gates, so the latch carries no heavy load
XMN_clock0 pa0 sense180 vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ its fall starts ph: 2 x Lmin halves the kit's 2 nm length mismatch (1.5 % of current at 0.13 um); drives a gate input, its flops, div2 and a cmux input
XMP_clock0 pa0 sense180 vddd vddd sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u $ rise as fast as the fall: 3.75u gave 53 % ph duty at tt
XMN_clock180 pa180 sense0 vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMP_clock180 pa180 sense0 vddd vddd sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u

* STAGE A, PAIR 90/270
XMN_ref90 mirror90 r90 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_ref90 mirror90 mirror90 vddd vddd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_out90 sense90 mirror90 vddd vddd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN_out90 sense90 r270 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_ref270 mirror270 r270 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_ref270 mirror270 mirror270 vddd vddd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_out270 sense270 mirror270 vddd vddd sg13_lv_pmos w=8u l=0.26u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN_out270 sense270 r90 vss vss sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_latch90 sense90 sense270 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as pair 0/180
XMP_latch90 sense90 sense270 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XMN_latch270 sense270 sense90 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_latch270 sense270 sense90 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* ungated outputs; they also clock the gates, so the latch carries no heavy load
XMN_clock90 pa90 sense270 vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ as pair 0/180
XMP_clock90 pa90 sense270 vddd vddd sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
XMN_clock270 pa270 sense90 vss vss sg13_lv_nmos w=5u l=0.26u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMP_clock270 pa270 sense90 vddd vddd sg13_lv_pmos w=7.5u l=0.13u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u


* PHASE 0: en RETIMED ON THE FALLING EDGE OF pa0
* first flop: pass-gate master, so en needs no inverter
XMN_catch0 catch0 pa0 en vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, en is slow
XMP_catch0 catch0 pa180 en vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample0a sampletop0 catch0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample0b sample0 pa0 sampletop0 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample0b sample0 pa180 samplefoot0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample0a samplefoot0 catch0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second flop
XMP_settle0a settletop0 sample0 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_settle0b settle0 pa180 settletop0 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle0b settle0 pa0 settlefoot0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle0a settlefoot0 sample0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_block0a blocktop0 settle0 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ charges the gate input within half a period
XMP_block0b block0 pa0 blocktop0 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_block0b block0 pa180 blockfoot0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_block0a blockfoot0 settle0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate: ph0 = pa0 and not block0
XMP_gate0a gatetop0 block0 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ static while enabled, rail side; 2 x 10 um stacked for about 160 ps edges into 100 fF
XMP_gate0b ph0 pa180 gatetop0 vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ clock next to the output, rise matched to the fall
XMN_gate0b ph0 pa180 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fall into 100 fF
XMN_gate0a ph0 block0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only holds ph low when gated

* PHASE 90: en RETIMED ON THE FALLING EDGE OF pa90
* first flop: pass-gate master, so en needs no inverter
XMN_catch90 catch90 pa90 en vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_catch90 catch90 pa270 en vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample90a sampletop90 catch90 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample90b sample90 pa90 sampletop90 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample90b sample90 pa270 samplefoot90 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample90a samplefoot90 catch90 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second flop
XMP_settle90a settletop90 sample90 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_settle90b settle90 pa270 settletop90 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle90b settle90 pa90 settlefoot90 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle90a settlefoot90 sample90 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_block90a blocktop90 settle90 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_block90b block90 pa90 blocktop90 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_block90b block90 pa270 blockfoot90 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_block90a blockfoot90 settle90 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate: ph90 = pa90 and not block90
XMP_gate90a gatetop90 block90 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP_gate90b ph90 pa270 gatetop90 vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN_gate90b ph90 pa270 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN_gate90a ph90 block90 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PHASE 180: en RETIMED ON THE FALLING EDGE OF pa180
* first flop: pass-gate master, so en needs no inverter
XMN_catch180 catch180 pa180 en vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_catch180 catch180 pa0 en vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample180a sampletop180 catch180 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample180b sample180 pa180 sampletop180 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample180b sample180 pa0 samplefoot180 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample180a samplefoot180 catch180 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second flop
XMP_settle180a settletop180 sample180 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_settle180b settle180 pa0 settletop180 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle180b settle180 pa180 settlefoot180 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle180a settlefoot180 sample180 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_block180a blocktop180 settle180 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_block180b block180 pa180 blocktop180 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_block180b block180 pa0 blockfoot180 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_block180a blockfoot180 settle180 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate: ph180 = pa180 and not block180
XMP_gate180a gatetop180 block180 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP_gate180b ph180 pa0 gatetop180 vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN_gate180b ph180 pa0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN_gate180a ph180 block180 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PHASE 270: en RETIMED ON THE FALLING EDGE OF pa270
* first flop: pass-gate master, so en needs no inverter
XMN_catch270 catch270 pa270 en vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_catch270 catch270 pa90 en vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample270a sampletop270 catch270 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_sample270b sample270 pa270 sampletop270 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample270b sample270 pa90 samplefoot270 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_sample270a samplefoot270 catch270 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second flop
XMP_settle270a settletop270 sample270 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_settle270b settle270 pa90 settletop270 vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle270b settle270 pa270 settlefoot270 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_settle270a settlefoot270 sample270 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_block270a blocktop270 settle270 vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_block270b block270 pa270 blocktop270 vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_block270b block270 pa90 blockfoot270 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN_block270a blockfoot270 settle270 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gate: ph270 = pa270 and not block270
XMP_gate270a gatetop270 block270 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP_gate270b ph270 pa90 gatetop270 vddd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN_gate270b ph270 pa90 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN_gate270a ph270 block270 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends
