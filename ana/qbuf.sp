.subckt qbuf vddd vss r0 r90 r180 r270 en pa0 pa90 pa180 pa270 ph0 ph90 ph180 ph270

* STAGE A, PAIR 0/180
* Each latch side is driven by the inverse ring node, so sense0 flips where r0 crosses r180.
XMN_sense0 sense0 r180 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u $ 4x the kit inv_1: its Vt mismatch on the slow 0.5 V input gave 35 ps of delay at inv_1 size
XMP_sense0 sense0 r180 vddd vddd sg13_lv_pmos w=4.48u l=0.13u ng=1 as=1.523p ad=1.523p ps=9.64u pd=9.64u $ 4x the inv_1, same ratio and minimum length to keep the duty; about 12 fF on each ring node
XMN_sense180 sense180 r0 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u
XMP_sense180 sense180 r0 vddd vddd sg13_lv_pmos w=4.48u l=0.13u ng=1 as=1.523p ad=1.523p ps=9.64u pd=9.64u
XMN_latch0 sense0 sense180 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, the input side must win at 0.4 V swing
XMP_latch0 sense0 sense180 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ weak, the input side must win at 0.4 V swing
XMN_latch180 sense180 sense0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_latch180 sense180 sense0 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* ungated outputs; they also clock the gates, so the latch carries no heavy load
XMN_clock0 pa0 sense180 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a gate input, its flops, div2 and a cmux input
XMP_clock0 pa0 sense180 vddd vddd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XMN_clock180 pa180 sense0 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP_clock180 pa180 sense0 vddd vddd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u

* STAGE A, PAIR 90/270
XMN_sense90 sense90 r270 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u $ as stage A 0/180
XMP_sense90 sense90 r270 vddd vddd sg13_lv_pmos w=4.48u l=0.13u ng=1 as=1.523p ad=1.523p ps=9.64u pd=9.64u
XMN_sense270 sense270 r90 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u
XMP_sense270 sense270 r90 vddd vddd sg13_lv_pmos w=4.48u l=0.13u ng=1 as=1.523p ad=1.523p ps=9.64u pd=9.64u
XMN_latch90 sense90 sense270 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, the input side must win at 0.4 V swing
XMP_latch90 sense90 sense270 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ weak, the input side must win at 0.4 V swing
XMN_latch270 sense270 sense90 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP_latch270 sense270 sense90 vddd vddd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* ungated outputs; they also clock the gates, so the latch carries no heavy load
XMN_clock90 pa90 sense270 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ a gate input, its flops, div2 and a cmux input
XMP_clock90 pa90 sense270 vddd vddd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XMN_clock270 pa270 sense90 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP_clock270 pa270 sense90 vddd vddd sg13_lv_pmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u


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
