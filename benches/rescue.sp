mv_rescue current limit, turn-on and turn-off

* SUPPLIES
Vin0 vin0 0 {vdd}
Vin1 vin1 0 {vdd}
Vin2 vin2 0 {vdd}

* BIAS SINKS
* Each copy of the mv_bias sink is an nfet mirror, so its drain falls to vss while the rescue is off.
Iref0 vin0 nr0 0.5u
XMR0 nr0 nr0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS0 ib0 nr0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iref1 vin1 nr1 0.5u
XMR1 nr1 nr1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 ib1 nr1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iref2 vin2 nr2 0.5u
XMR2 nr2 nr2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 ib2 nr2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cib0 ib0 0 20f
Cib1 ib1 0 20f
Cib2 ib2 0 20f

* ENABLE
* rescue_on_n is low from 5 us to 10 us, with 20 ns edges through 1 kOhm.
Ven on_src 0 pwl(0 {vdd} 5u {vdd} 5.02u 0 10u 0 10.02u {vdd})
Ren on_src on_n 1k
Con on_n 0 20f

* RAILS
* Each output is held at its own rail voltage through 10 Ohm.
Vo0 r0 0 0
Vo1 r1 0 1.0
Vo2 r2 0 1.6
Ro0 r0 vo0 10
Ro1 r1 vo1 10
Ro2 r2 vo2 10
Co0 vo0 0 10p
Co1 vo1 0 10p
Co2 vo2 0 10p

* DUT
* t_on runs to 0.5 mA and t_off to 0.1 mA at vout = 1.0 V.
Xr0 vin0 vo0 0 on_n ib0 mv_rescue
Xr1 vin1 vo1 0 on_n ib1 mv_rescue
Xr2 vin2 vo2 0 on_n ib2 mv_rescue

.option klu
.save v(on_n) i(Vo0) i(Vo1) i(Vo2) i(Vin1)
.tran 1n 15u

.meas tran i0 avg i(Vo0) from=9u to=9.9u
.meas tran i1 avg i(Vo1) from=9u to=9.9u
.meas tran i2 avg i(Vo2) from=9u to=9.9u
.meas tran i_on_0v_ma param='i0 * 1e3'
.meas tran i_on_1v0_ma param='i1 * 1e3'
.meas tran i_on_1v6_ma param='i2 * 1e3'
.meas tran t_on_s trig v(on_n) val={vdd/2} fall=1 targ i(Vo1) val=0.5m rise=1
.meas tran t_off_s trig v(on_n) val={vdd/2} rise=1 targ i(Vo1) val=0.1m fall=1
.meas tran t_on_ns param='t_on_s * 1e9'
.meas tran t_off_ns param='t_off_s * 1e9'
.meas tran iin_before avg i(Vin1) from=4u to=4.9u
.meas tran iin_after avg i(Vin1) from=14u to=14.9u
* The bench's own 0.5 uA reference is taken off the supply current.
.meas tran i_off_na param='(max(-iin_before, -iin_after) - 0.5u) * 1e9'
.end
