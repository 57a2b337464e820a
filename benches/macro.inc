* macro.inc: the macro and its bench sources, included by the whole-circuit decks
.include ../cells/avfi_stage.spice
.include ../cells/scsupply.spice
.param vref = 1.09
vdd VDD 0 {vdd}
vrefsrc VREF 0 {vref}

* 50 MHz, first strobe at 10 ns
vclk CLK 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)

* RATIO pins: rsel until t_rat, then rnew (3 parks)
vr1 RATIO1 0 pwl(0 {rsel == 2 ? vdd : 0} {t_rat} {rsel == 2 ? vdd : 0}
+ {t_rat+0.1n} {rnew >= 2 ? vdd : 0})
vr0 RATIO0 0 pwl(0 {rsel == 1 ? vdd : 0} {t_rat} {rsel == 1 ? vdd : 0}
+ {t_rat+0.1n} {rnew == 1 ? vdd : rnew == 3 ? vdd : 0})
xdut VIN VOUT VDD 0 CLK VREF EN RATIO1 RATIO0 PGOOD scsupply
cpgood PGOOD 0 10f
