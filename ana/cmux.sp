.subckt cmux vddd vss a b sel a_dead b_dead y
* Each side samples the select on its own falling edge through two flip-flops; a side is enabled only
* while the other side's enable is low, so the output changes source only while both clocks are low.
* A dead input clears its side at once and is the only asynchronous path: it acts on a stopped clock.
* BYPASS SIDE
XIA ab a vddd vss sg13g2_inv_1 $ local inverted clock for the gates
XIDA a_live a_dead vddd vss sg13g2_inv_1 $ low-active clear for the master
XNA da sel en_b vddd vss sg13g2_nor2_1 $ bypass wanted and loop side off
* first flip-flop, falling edge of a
XFA1MTN fa1_m1 a da vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ master gate, open while the clock is high
XFA1MTP fa1_m1 ab da vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ minimum, drives one gate pair
XFA1MG fa1_m2 fa1_m1 a_live vddd vss sg13g2_nand2_1 $ clear forces the master to 0 data
XFA1MKP1 fa1_mkp fa1_m2 vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ keeper, minimum, off while the gate is open
XFA1MKP2 fa1_m1 a fa1_mkp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA1MKN2 fa1_m1 ab fa1_mkn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA1MKN1 fa1_mkn fa1_m2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA1STN fa1_s1 ab fa1_m2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u $ slave gate, open while the clock is low
XFA1STP fa1_s1 a fa1_m2 vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA1SG qa1 fa1_s1 a_dead vddd vss sg13g2_nor2_1 $ clear forces the output to 0
XFA1SKP1 fa1_skp qa1 vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA1SKP2 fa1_s1 ab fa1_skp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA1SKN2 fa1_s1 a fa1_skn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA1SKN1 fa1_skn qa1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* second flip-flop, falling edge of a: enable of the bypass
XFA2MTN fa2_m1 a qa1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2MTP fa2_m1 ab qa1 vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2MG fa2_m2 fa2_m1 a_live vddd vss sg13g2_nand2_1
XFA2MKP1 fa2_mkp fa2_m2 vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2MKP2 fa2_m1 a fa2_mkp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2MKN2 fa2_m1 ab fa2_mkn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2MKN1 fa2_mkn fa2_m2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2STN fa2_s1 ab fa2_m2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2STP fa2_s1 a fa2_m2 vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2SG en_a fa2_s1 a_dead vddd vss sg13g2_nor2_1
XFA2SKP1 fa2_skp en_a vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2SKP2 fa2_s1 ab fa2_skp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2SKN2 fa2_s1 a fa2_skn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFA2SKN1 fa2_skn en_a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* LOOP SIDE
XIB bb b vddd vss sg13g2_inv_1 $ local inverted clock for the gates
XIDB b_live b_dead vddd vss sg13g2_inv_1 $ low-active clear for the master
XIS selb sel vddd vss sg13g2_inv_1
XNB db selb en_a vddd vss sg13g2_nor2_1 $ loop wanted and bypass side off
* first flip-flop, falling edge of b
XFB1MTN fb1_m1 b db vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1MTP fb1_m1 bb db vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1MG fb1_m2 fb1_m1 b_live vddd vss sg13g2_nand2_1
XFB1MKP1 fb1_mkp fb1_m2 vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1MKP2 fb1_m1 b fb1_mkp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1MKN2 fb1_m1 bb fb1_mkn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1MKN1 fb1_mkn fb1_m2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1STN fb1_s1 bb fb1_m2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1STP fb1_s1 b fb1_m2 vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1SG qb1 fb1_s1 b_dead vddd vss sg13g2_nor2_1
XFB1SKP1 fb1_skp qb1 vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1SKP2 fb1_s1 bb fb1_skp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1SKN2 fb1_s1 b fb1_skn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB1SKN1 fb1_skn qb1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* second flip-flop, falling edge of b: enable of the loop
XFB2MTN fb2_m1 b qb1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2MTP fb2_m1 bb qb1 vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2MG fb2_m2 fb2_m1 b_live vddd vss sg13g2_nand2_1
XFB2MKP1 fb2_mkp fb2_m2 vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2MKP2 fb2_m1 b fb2_mkp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2MKN2 fb2_m1 bb fb2_mkn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2MKN1 fb2_mkn fb2_m2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2STN fb2_s1 bb fb2_m2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2STP fb2_s1 b fb2_m2 vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2SG en_b fb2_s1 b_dead vddd vss sg13g2_nor2_1
XFB2SKP1 fb2_skp en_b vddd vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2SKP2 fb2_s1 bb fb2_skp vddd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2SKN2 fb2_s1 b fb2_skn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XFB2SKN1 fb2_skn en_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
* OUTPUT
XAO yb a en_a b en_b vddd vss sg13g2_a22oi_1 $ y = a.en_a + b.en_b, inverted
XDRV y yb vddd vss sg13g2_inv_8 $ drives the 100 fF load, light load on the gate
.ends
