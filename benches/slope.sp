slope: V-I converter, mirror and integrator clocked by the bench at f0, the ramp's slope a short way in
.include $ROOT/blocks/bias.spice
.include $ROOT/blocks/vi.spice
.include $ROOT/blocks/integrator_core.spice
.include $ROOT/blocks/integrator_az.spice
.include $ROOT/blocks/integrator.spice
.include $ROOT/build/seq_counts.spice

* A short run for the current per hertz: reset until the V-I loop and its filter have settled, then two
* microseconds of ramp. The ladder stays as its resistors and capacitors; the comparators' gates, which
* only load it, are left out to keep the run short.

.param f0=10meg
.param tph={1/f0} gap=1.5n edge=0.2n
.param trst=1.9u trun=2.0u
.param twide={trst - seq_n_quiet*8n} tarm={trst + seq_n_arm*8n}
.csparam t_one={trun + 1u} t_two={trun + 2u} t_stop={trun + 2.1u}

* supplies and references through 200 Ohm
Vdd vdd 0 pwl(0 0 0.4u {vdd})
Vvh_s vh_s 0 1.3
Rvh_s vh_s vh 200
Cvh_s vh 0 100p
Vvcm_s vcm_s 0 0.5
Rvcm_s vcm_s vcm 200
Cvcm_s vcm 0 100p
Vvref_s vref_s 0 1.3
Rvref_s vref_s vref 200
Cvref_s vref 0 100p

* the switched capacitor's two phases and their complements
Vph1 ph1_s 0 pulse(0 {vdd} 0.4u {edge} {edge} {tph/2 - gap - edge} {tph})
Vph1b ph1b_s 0 pulse({vdd} 0 0.4u {edge} {edge} {tph/2 - gap - edge} {tph})
Vph2 ph2_s 0 pulse(0 {vdd} {0.4u + tph/2} {edge} {edge} {tph/2 - gap - edge} {tph})
Vph2b ph2b_s 0 pulse({vdd} 0 {0.4u + tph/2} {edge} {edge} {tph/2 - gap - edge} {tph})
Rph1 ph1_s ph1 100
Rph1b ph1b_s ph1b 100
Rph2 ph2_s ph2 100
Rph2b ph2b_s ph2b 100

* reset with the store's wide and narrow paths, the store armed, then the current into C1
Vrst rst 0 pwl(0 0 0.4u {vdd} {trst} {vdd} {trst + 0.15n} 0)
Vrstb rstb 0 pwl(0 0 {trst} 0 {trst + 0.15n} {vdd})
Vwide wide 0 pwl(0 0 0.4u {vdd} {twide} {vdd} {twide + 0.15n} 0)
Vwideb wideb 0 pwl(0 0 {twide} 0 {twide + 0.15n} {vdd})
Varm arm 0 pwl(0 0 {tarm} 0 {tarm + 0.15n} {vdd})
Varmb armb 0 pwl(0 0 0.4u {vdd} {tarm} {vdd} {tarm + 0.15n} 0)
Vrun run 0 pwl(0 0 {trun} 0 {trun + 0.15n} {vdd})
Vrunb runb 0 pwl(0 0 0.4u {vdd} {trun} {vdd} {trun + 0.15n} 0)

Xbias vdd 0 ib_int ib_err ib_vi ib_vco bias
XMd_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd_err ib_err ib_err 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvi vdd 0 vref vcm ph1 ph1b ph2 ph2b ib_vi vb0f vb1f x vi
Xint vdd 0 vh vb0f vb1f rst rstb wide wideb arm armb run runb ib_int ramp integrator
Cw_vb0f vb0f 0 20f
Cw_vb1f vb1f 0 20f

* column ladder, 2 kOhm and 20 pF, in two sections, and C2 at its end
R1 ramp l1 1k
C1 l1 0 10p
R2 l1 sense 1k
C2 sense 0 10p
Cc2 sense 0 2p

.control
save v(sense) v(ramp)
tran 0.5n $&t_stop 0 0.5n
let one = -1
let two = -1
meas tran one find v(sense) at=t_one > /dev/null
meas tran two find v(sense) at=t_two > /dev/null
if one < 0 or two < 0 or one <= two
  echo "ERROR: the ramp did not run"
  quit 1
end
let slope = (one - two)/(t_two - t_one)
let slope_v_per_us = slope*1e-6
echo "slope_v_per_us = $&slope_v_per_us"
echo "level_one_v = $&one"
.endc
.end
