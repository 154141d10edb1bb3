dip: VDDA up to {vdd} and released, then dips to 2.55 V and to 2.4 V of 2, 5, 10 and 20 us with 1 us edges, 200 us apart; rst_n loaded with {cload}

* Dip k starts at 300 + 200 k us. Each dip that asserts rst_n must release it again inside its own 200 us, or the
* measure fails and the run is void, so every dip starts from a released output.
.param cload = 20f
vsupply vdda 0 pwl(0 0 20u {vdd} 300u {vdd} 301u 2.55 303u 2.55 304u {vdd} 500u {vdd} 501u 2.55 506u 2.55 507u {vdd}
+ 700u {vdd} 701u 2.55 711u 2.55 712u {vdd} 900u {vdd} 901u 2.55 921u 2.55 922u {vdd}
+ 1100u {vdd} 1101u 2.4 1103u 2.4 1104u {vdd} 1300u {vdd} 1301u 2.4 1306u 2.4 1307u {vdd}
+ 1500u {vdd} 1501u 2.4 1511u 2.4 1512u {vdd} 1700u {vdd} 1701u 2.4 1721u 2.4 1722u {vdd}
+ 1900u {vdd})
xdut vdda 0 rst_n cusp_supervisor
cload rst_n 0 {cload}

.control
tran 20n 1900u 0 0.1u
* released: rst_n above half of VDDA; low: rst_n at or below 0.3 V
let half = v(rst_n) - 0.5 * v(vdda)
meas tran t_v05 when v(vdda)=0.5 rise=1
meas tran t_up when v(half)=0 rise=1 from=t_v05 to=300u
let released_us = 1e6 * t_up
echo "released_us = $&released_us"

compose levels values 2.55 2.55 2.55 2.55 2.4 2.4 2.4 2.4
compose widths values 2 5 10 20 2 5 10 20
let shortest = 0 * levels
let count = 0 * levels
foreach k 0 1 2 3 4 5 6 7
  let start = 300u + 200u * $k
  let stop = start + 200u
  set start = "$&start"
  set stop = "$&stop"
  meas tran lowest min v(rst_n) from=$start to=$stop
  if lowest le 0.3
    meas tran t_low when v(rst_n)=0.3 fall=1 from=$start to=$stop
    meas tran t_rel when v(half)=0 rise=1 from=t_low to=$stop
    let low_us = 1e6 * (t_rel - t_low)
    let dip_us = widths[$k]
    let dip_v = levels[$k]
    echo "dip_v = $&dip_v"
    echo "dip_us = $&dip_us"
    echo "low_us = $&low_us"
  end
end

* The shortest dip to each level that asserts, 0 where none of 2 to 20 us does. The 20 us dip to 2.4 V must assert,
* because a step to 2.4 V asserts within 10 us (row assert_delay), so its measure voids the run if it doesn't.
let shortest_2v55_us = 0
let shortest_2v40_us = 0
foreach k 3 2 1 0
  let start = 300u + 200u * $k
  let stop = start + 200u
  set start = "$&start"
  set stop = "$&stop"
  meas tran lowest min v(rst_n) from=$start to=$stop
  if lowest le 0.3
    let shortest_2v55_us = widths[$k]
  end
  let start = 1100u + 200u * $k
  let stop = start + 200u
  set start = "$&start"
  set stop = "$&stop"
  meas tran lowest min v(rst_n) from=$start to=$stop
  if lowest le 0.3
    let shortest_2v40_us = widths[$k + 4]
  end
end
meas tran t_last when v(rst_n)=0.3 fall=1 from=1700u to=1900u
echo "shortest_2v55_us = $&shortest_2v55_us"
echo "shortest_2v40_us = $&shortest_2v40_us"
.endc
.end
