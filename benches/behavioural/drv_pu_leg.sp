* drv_pu_leg (behavioural reference, not IP): a 240 ohm conductance from pad to vddq, on while g is
* low (g referred to 0..0.7 V). Code z is ignored (the leg is taken as calibrated).
.subckt drv_pu_leg pad g zn0 zn1 zn2 zn3 zn4 vddq
Bleg vddq pad i = (v(vddq)-v(pad)) * max(0, min(1, 1 - v(g)/0.7)) / 240
.ends drv_pu_leg
