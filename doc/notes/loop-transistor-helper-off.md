# Transistor deck with the helper pump armed

Once the logic turned the helper pump off in tracking, the transistor deck still tied fll_en high. In the whole
sign-off run of commit 3b3ceac the loop bench at tt stopped with "the transistor ring does not start in the probe
run". The probe runs 35 ns with the reference held far away, so the PFD took the first divided edge as a down
pulse and held it. The helper pump then sank its 30 uA into vctrl for the whole run. vctrl fell from 0.897 V to
0.445 V and the ring's period grew from 1.40 to 1.53 ns, so no steady stretch was found. At ss and ff the probe
passed, because the PFD's start state held no pulse there.

The deck now ties fll_en low, as the logic holds it in tracking. The same probe deck with that one change
(`ngspice -b transistor_probe.sp` on the sign-off run's tt folder) kept vctrl at 0.896 V and the period settled
to 1,426.7 ps. The ss and ff loop figures of that sign-off run come from transistor cycles with the helper pump
armed, whose divided edge stayed inside the dead zone.
