cusp_supervisor output hold at brown-out, leakage only

* ngspice expands $PDK_ROOT from the environment, and stops when it is unset.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup = 1.2
.param iptat = 0
.param cload = 20f
* Leakage here runs down to fA, so gmin sits well below it.
.option gmin = 1e-18

* W, L, AD and PD are in um because the kit library sets .option scale = 1u.
* Junction geometry is given because BSIM4 puts a fixed 1e-14 A
* saturation current on a junction of zero area and perimeter.

* option a
.subckt pu_stack top hold well
xs1 s1 0 top well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 s2 0 s1 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 s3 0 s2 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 s4 0 s3 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 s5 0 s4 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 s6 0 s5 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 s7 0 s6 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 s8 0 s7 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9 s9 0 s8 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10 s10 0 s9 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11 hold 0 s10 well sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* options b and b2
.subckt pu_ptat top hold well
iptat top hold {iptat}
.ends

* supply and pull-up
vdda vdda 0 {vsup}
vpu vdda top 0
xpu top hold vdda pu_stack

* pull-down on rst_n
xpd rst_n hold 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output PMOS, off
vpo po rst_n 0
xpo po vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* release path, off
xrel hold 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node loads
chold hold 0 50f
cload rst_n 0 {cload}

.ic v(hold) = {vsup} v(rst_n) = 0

.control
op
echo "op $&v(hold) $&v(rst_n) $&i(vpu) $&i(vpo)"
dc vdda 0.6 2.4 0.2
let n = 0
while n < length(v(vdda))
  let sup = v(vdda)[n]
  let vh = v(hold)[n]
  let vr = v(rst_n)[n]
  let ipu = i(vpu)[n]
  echo "dc $&sup $&vh $&vr $&ipu"
  let n = n + 1
end
tran 10u 100m
meas tran t_hold when v(hold) = 0.6 fall = 1
meas tran t_rst when v(rst_n) = 0.6 rise = 1
meas tran hold_end find v(hold) at = 100m
meas tran rst_end find v(rst_n) at = 100m
.endc
.end
