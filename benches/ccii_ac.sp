aaf conveyor blocks: beta, alpha, rx, Y and Z ports and Z balance at each instance's ib and load
.include benches/lib/adc_sampler.spice

* supply, bias, ideal signal ground
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Xbias ib1 ib2 ib3 ibuf vls vdd 0 bias
* buffer's bias input, held near its diode level
Vibuf ibuf 0 {vdd-0.7}

* CCII1: Y from 1 kOhm, X through R2 to a held node
* d9 compensation as in the top cell
Vy1 sy1 vcm dc 0 ac 0
Ry1 sy1 y1 1k
Xc1 y1 xp1 z1 ib1 vls d9_1 vdd 0 ccii
Vx1 xp1 x1 dc 0
XRz1 d9_1 cz1 0 sky130_fd_pr__res_high_po w=0.35 l=8.6
XCc1 cz1 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XR2a x1 r2m 0 sky130_fd_pr__res_high_po w=0.69 l=20.12
XR2b r2m h1 0 sky130_fd_pr__res_high_po w=0.69 l=20.12
Cw_x1 x1 0 30f
Vh1 h1 vcm dc 0 ac 0
Vz1 z1 vcm dc 0 ac 0

* CCII2: X through R1
Vy2 sy2 vcm dc 0 ac 0
Ry2 sy2 y2 1k
Xc2 y2 xp2 z2 ib2 vls d9_2 vdd 0 ccii
Vx2 xp2 x2 dc 0
XRz2 d9_2 cz2 0 sky130_fd_pr__res_high_po w=0.35 l=28
XCc2 cz2 0 sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
XR1 x2 h2 0 sky130_fd_pr__res_high_po w=0.69 l=15.80
Cw_x2 x2 0 30f
Vh2 h2 vcm dc 0 ac 0
Vz2 z2 vcm dc 0 ac 0

* CCII3: X loaded by R1 and R2, and the sampler through Riso
Vy3 sy3 vcm dc 0 ac 0
Ry3 sy3 y3 1k
Xc3 y3 xp3 z3 ib3 vls d9_3 vdd 0 ccii
Vx3 xp3 x3 dc 0
XRz3 d9_3 cz3 0 sky130_fd_pr__res_high_po w=0.35 l=12.9
XCc3 cz3 0 sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
XR1_3 x3 h3 0 sky130_fd_pr__res_high_po w=0.69 l=15.80
XR2a_3 x3 r2m3 0 sky130_fd_pr__res_high_po w=0.69 l=20.12
XR2b_3 r2m3 h3 0 sky130_fd_pr__res_high_po w=0.69 l=20.12
XRiso x3 out 0 sky130_fd_pr__res_high_po w=0.69 l=12.30
Cw_x3 x3 0 50f
Cw_out out 0 100f
Xadc out vcm hp hn vdd 0 adc_sampler
Vh3 h3 vcm dc 0 ac 0
* Z3 is unused in the filter; held here to read alpha
Vz3 z3 vcm dc 0 ac 0

.control
* DC: Z balance with X at vcm through its load
* no device probes: the drawn cell's devices are renumbered
op
foreach n 1 2 3
  let z_balance_na = 1e9 * (i(vz$n) - i(vx$n))
  let iz_ua = 1e6 * i(vz$n)
  let x_offset_mv = 1000 * (v(xp$n) - v(y$n))
  echo "c{$n}_iz_ua = $&iz_ua"
  echo "c{$n}_z_balance_na = $&z_balance_na"
  echo "c{$n}_x_offset_mv = $&x_offset_mv"
end
destroy all
set wr_singlescale

* beta and the Y port: Y driven, held node still
alter vy1 acmag = 1
alter vy2 acmag = 1
alter vy3 acmag = 1
ac dec 40 1k 2g
foreach n 1 2 3
  let beta = v(xp$n) / v(y$n)
  let y_adm = -i(vy$n) / v(y$n)
  let x_out = i(vx$n) / v(y$n)
  wrdata beta_c$n beta y_adm x_out
  let beta_mag = mag(beta)
  let beta_ph = 180 / pi * cph(beta)
  meas ac beta_dc find beta_mag at=1k
  meas ac beta_phase_deg find beta_ph at=2meg
  echo "c{$n}_beta_dc = $&beta_dc"
  echo "c{$n}_beta_phase_deg = $&beta_phase_deg"
end
destroy all
alter vy1 acmag = 0
alter vy2 acmag = 0
alter vy3 acmag = 0

* alpha and rx: held node driven, Y still
alter vh1 acmag = 1
alter vh2 acmag = 1
alter vh3 acmag = 1
ac dec 40 1k 2g
foreach n 1 2 3
  let alpha = i(vz$n) / i(vx$n)
  let x_imp = -v(xp$n) / i(vx$n)
  wrdata alpha_c$n alpha x_imp
  let alpha_mag = mag(alpha)
  let alpha_ph = 180 / pi * cph(alpha)
  let rx = real(x_imp)
  meas ac alpha_dc find alpha_mag at=1k
  meas ac alpha_phase_deg find alpha_ph at=2meg
  meas ac rx_ohm find rx at=1k
  let edge = alpha_dc / sqrt(2)
  meas ac alpha_f3 when alpha_mag = $&edge fall=1
  let alpha_f3db_mhz = alpha_f3 / 1e6
  echo "c{$n}_alpha_dc = $&alpha_dc"
  echo "c{$n}_alpha_f3db_mhz = $&alpha_f3db_mhz"
  echo "c{$n}_alpha_phase_deg = $&alpha_phase_deg"
  echo "c{$n}_rx_ohm = $&rx_ohm"
end
destroy all
alter vh1 acmag = 0
alter vh2 acmag = 0
alter vh3 acmag = 0

* Z port: Z driven, X at its held node
alter vz1 acmag = 1
alter vz2 acmag = 1
alter vz3 acmag = 1
ac dec 40 1k 2g
foreach n 1 2 3
  let z_adm = -i(vz$n) / v(z$n)
  wrdata zport_c$n z_adm
end
.endc
.end
