mux: glitch-free clock mux, bypass to loop and back at 8 select phases, loop side declared dead, reference pause in bypass
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/ana/cmux.sp

* TIMING
* a round is 120 ns: select to loop at its start, back to bypass 60 ns later.
* The loop runs 72.125 periods a round, so each round meets the next eighth of a loop period,
* both at the select edge and at the edges of the reference.
.param tref=20n tloop={120n/72.125} trise=100p tround=120n tfirst=63n tstop=1087.9n
* in bypass after the loop side died, the reference misses three rising edges (1165, 1185, 1205 ns) and returns
* at 1225 ns; lor rises 0.2 ns into the returning pulse, where a clear of the bypass side would leave the shortest pulse
.param tpause=1160n treturn=1224n tlor=1225.2n

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vddd 1

* CLOCKS
Va as 0 pulse(0 {vdd} 5n {trise} {trise} {tref/2-trise} {tref})
* the reference holds low through the pause: the source keeps its low level between two of its own edges
Bapause ap 0 v = (time > {tpause} && time < {treturn}) ? 0 : v(as)
Ra ap a 100
Vbrun bp 0 pulse(0 {vdd} 1n 80p 80p {tloop/2-80p} {tloop})
* the loop clock stops high in the last round: the source holds its level from a flat top on
Bbstop bs 0 v = time < {tstop} ? v(bp) : {vdd}
Rb bs b 50

* CONTROLS
* sel: 8 rounds, then the last switch to the loop
Vsel sels 0 pwl(0 0
+ {tfirst} 0 {tfirst+trise} {vdd} {tfirst+60n} {vdd} {tfirst+60n+trise} 0
+ {tfirst+1*tround} 0 {tfirst+1*tround+trise} {vdd} {tfirst+1*tround+60n} {vdd} {tfirst+1*tround+60n+trise} 0
+ {tfirst+2*tround} 0 {tfirst+2*tround+trise} {vdd} {tfirst+2*tround+60n} {vdd} {tfirst+2*tround+60n+trise} 0
+ {tfirst+3*tround} 0 {tfirst+3*tround+trise} {vdd} {tfirst+3*tround+60n} {vdd} {tfirst+3*tround+60n+trise} 0
+ {tfirst+4*tround} 0 {tfirst+4*tround+trise} {vdd} {tfirst+4*tround+60n} {vdd} {tfirst+4*tround+60n+trise} 0
+ {tfirst+5*tround} 0 {tfirst+5*tround+trise} {vdd} {tfirst+5*tround+60n} {vdd} {tfirst+5*tround+60n+trise} 0
+ {tfirst+6*tround} 0 {tfirst+6*tround+trise} {vdd} {tfirst+6*tround+60n} {vdd} {tfirst+6*tround+60n+trise} 0
+ {tfirst+7*tround} 0 {tfirst+7*tround+trise} {vdd} {tfirst+7*tround+60n} {vdd} {tfirst+7*tround+60n+trise} 0
+ {tfirst+8*tround} 0 {tfirst+8*tround+trise} {vdd} {tstop+5n} {vdd} {tstop+5n+trise} 0)
Rsel sels sel 100
* a_dead as the logic drives it: lor and the loop side selected, or the power-up clear of both sides
Vpor pors 0 pwl(0 {vdd} 2n {vdd} {2n+trise} 0)
Rpor pors por 100
Vlor lors 0 pwl(0 0 {tlor} 0 {tlor+trise} {vdd})
Rlor lors lor 100
Xad a_dead lor sel por vddd 0 sg13g2_a21o_1
* b_dead: clears the loop side at start, and again 5 ns after the loop clock stopped
Vbd bds 0 pwl(0 {vdd} 10n {vdd} {10n+trise} 0 {tstop+5n} 0 {tstop+5n+trise} {vdd})
Rbd bds b_dead 100

* DEVICE UNDER TEST
Xmux vddd 0 a b sel a_dead b_dead y cmux
Cy y 0 100f

.options method=trap
.control
tran 5p 1260n 0 25p
let vth = v(vsup)[0] / 2
* every output crossing after start-up; the shortest interval is the shortest pulse
set vthv = "$&vth"
meas tran tc when v(y)=$vthv cross=1 from=40n
let tlast = tc
let tshort = 1
let nedge = 1
while 1
  let tfrom = tlast + 1p
  meas tran tc when v(y)=$vthv cross=1 from=$&tfrom
  if tc le tlast
    * a start inside the step that holds the last crossing can return that crossing: step past it
    let tfrom = tlast + 30p
    meas tran tc when v(y)=$vthv cross=1 from=$&tfrom
    if tc le tlast
      break
    end
  end
  if tc - tlast lt tshort
    let tshort = tc - tlast
  end
  let tlast = tc
  let nedge = nedge + 1
end
let tb = 120n / 72.125
let min_pulse_pct = tshort / tb * 100
let min_pulse_ps = tshort * 1e12
echo "edges = $&nedge"
echo "min_pulse_ps = $&min_pulse_ps"
echo "min_pulse_pct = $&min_pulse_pct"
* the output follows the reference again after the dead loop side
meas tran tend when v(y)=$vthv rise=1 from=1100n
let resume_ns = (tend - 1087.9n) * 1e9
echo "resume_ns = $&resume_ns"
* the reference pulse that returns from the pause passes whole: its width at y over its width at a
meas tran a_up when v(a)=$vthv rise=1 from=1220n
meas tran a_down when v(a)=$vthv fall=1 from=1220n
meas tran y_up when v(y)=$vthv rise=1 from=1220n
meas tran y_down when v(y)=$vthv fall=1 from=1220n
let pause_pulse_pct = (y_down - y_up) / (a_down - a_up) * 100
echo "pause_pulse_pct = $&pause_pulse_pct"
meas tran iavg avg i(Vsup) from=40n to=1080n
let power_uw = -iavg * v(vsup)[0] * 1e6
echo "power_uw = $&power_uw"
* this run's CPU seconds as a figure (cpu.sh reads them from /proc)
shell sh $ROOT/bench/cpu.sh
.endc
.end
