* driver (behavioural reference, not IP): 40 ohm pull-up and pull-down as conductances set by d.
* s = v(d)/vdd clamped to 0..1; pull-up conductance s/40 to vddq, pull-down (1-s)/40 to vssq,
* both off when oe is low. odt high holds four of the six 240 ohm pull-up legs on and their
* four pull-down legs off, whatever oe and d are (circuits/tx/driver.sp): with oe low the pad sees
* 60 ohm to vddq. Codes un, w are ignored (the legs are taken as calibrated).
.subckt driver pad d oe odt un0 un1 un2 un3 un4 w0 w1 w2 w3 w4 vdd vddq vss vssq
.param ron=40
Bs s vss v = max(0, min(1, v(d)/v(vdd))) * (v(oe) > v(vdd)/2 ? 1 : 0)
Bo o vss v = (v(oe) > v(vdd)/2 ? 1 : 0)
Bt t vss v = (v(odt) > v(vdd)/2 ? 1 : 0)
Rs s vss 1meg
Ro o vss 1meg
Rt t vss 1meg
Bpu vddq pad i = (v(vddq)-v(pad)) * (4*max(v(t), v(s)) + 2*v(s)) / (6*ron)
Bpd pad vssq i = (v(pad)-v(vssq)) * (4*(1 - v(t))*(v(o) - v(s)) + 2*(v(o) - v(s))) / (6*ron)
.ends driver
