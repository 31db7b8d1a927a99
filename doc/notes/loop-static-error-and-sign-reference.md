# Static error at ss and the sign reference of the transistor cycles

Whole sign-off run of commit 3f47a30 (C1 80 pF with the acquisition bypass; settling run on the fitted ring and
divider, other blocks schematic):

| | tt | ss | ff |
|---|---|---|---|
| Settling run: static error, wander of the last 20 cycles | -29.9 ps, 6.1 ps | -43.4 ps, 12.4 ps | -14.9 ps, 9.0 ps |
| Detector bench null at the worse control end | -6.9 ps | -12.6 ps | +3.3 ps |
| Ten transistor cycles: wrong signs of judged cycles | 2 of 3 | 8 of 9 | 0 of 2 |

## What we see
- At ss the settling run is still pulling in about 0.3 ps a cycle towards -46 ps at its end, some 30 ps below the
  detector bench's null. The model, started as the settling run was, settles at -47.2 ps, so it shows the same
  offset.
- At ff the ten transistor cycles hold a steady phase near -16 ps while each cycle's net charge into the filter
  is -0.48 to -0.59 fC, so the transistor deck carries a drain of about 25 nA on the filter that the settling
  run does not.
- The transistor ring runs 0.2 % faster than the fitted ring at the same vctrl (`loop-transistor-start.md`). The
  sign row judges each cycle's charge against the settling run's static error, which therefore is not the
  transistor loop's own null; at ss the two lie some 50 ps apart.

## Cause and fix
Not found yet. The window's filter nodes draw 58 to 110 nA from vctrl (`loop-transistor-start.md`), which is the
first place to look for both the drain and the ss offset. The rows lock, static_error and transistor_sign stay
pending with these figures.
