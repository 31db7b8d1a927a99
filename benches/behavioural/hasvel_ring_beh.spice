.subckt hasvel_ring_beh vdd vss vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early
+ tap_late
.param fastest_ghz=1.15 band_step=0.12 vco_gain=0.22 trim_gain={0.005/0.007} trim_mid=0.898 swing=0.9 shape=1
+ start=0.75 tap_shape=8 early_phase=0.1667 late_phase=0.1667

* FREQUENCY IN GHZ
Bband band vss V = 8*(v(band3,vss) > v(vdd,vss)/2) + 4*(v(band2,vss) > v(vdd,vss)/2)
+ + 2*(v(band1,vss) > v(vdd,vss)/2) + (v(band0,vss) > v(vdd,vss)/2)
Bfrequency frequency vss V = fastest_ghz/(1 + band_step*v(band,vss))*(1 + trim_gain*(v(vtrim,vss) - trim_mid))
+ *max(0.05, 1 + vco_gain*(v(vctrl,vss) - 0.9))

* PHASE INTEGRATOR
* The capacitor holds the phase in cycles. The operating point pins it to a quarter cycle before the first
* rising zero crossing, where the taps are cleanly low, and from the first time step on it integrates the
* frequency (1 mA per GHz into 1 pF).
Bphase vss phase I = time > 0 ? 1m*v(frequency,vss) : -1m*(v(phase,vss) - start)
Cphase phase vss 1p

* OUTPUTS
* The differential pair crosses zero rising at every whole cycle, and so do the taps.
Bwave wave vss V = tanh(shape*sin(2*pi*v(phase,vss)))/tanh(shape)
Boutp outp vss V = v(vdd,vss)/2 + swing/2*v(wave,vss)
Boutn outn vss V = v(vdd,vss)/2 - swing/2*v(wave,vss)
Btap_div tap_div vss V = v(vdd,vss)/2*(1 + tanh(tap_shape*sin(2*pi*v(phase,vss))))
Btap_out tap_out vss V = v(vdd,vss)/2*(1 + tanh(tap_shape*sin(2*pi*v(phase,vss))))
Btap_early tap_early vss V = v(vdd,vss)/2*(1 + tanh(tap_shape*sin(2*pi*(v(phase,vss) + early_phase))))
Btap_late tap_late vss V = v(vdd,vss)/2*(1 + tanh(tap_shape*sin(2*pi*(v(phase,vss) - late_phase))))

.ends
