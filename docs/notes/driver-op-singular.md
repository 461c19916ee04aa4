# Driver: "singular matrix" in the first operating point

**Seen.** benches/driver_ron.sp, first written as 32 `op` runs (one a code), printed
`Warning: singular matrix: check nodes xup.xpu3.zb0 and vvddq#branch` (and zb1, zb4, ...), and
benches/driver_leg_rv.sp at ss printed the same for `xpu.zb4 and vz4#branch`; scripts/runspice.py
counts these lines as fatal. Each op went through dynamic gmin stepping and then converged to the
right answer (the op values match the transient readings to 0.01 ohm).

**Cause.** The nets named are zb_i in drv_pu_leg: the outputs of the code inverters, which drive
only gates. The first Newton step of an op starts from all nodes at zero, where every transistor
is off and such a net has almost no conductance to anything; ngspice's pivot search then rejects
the row. `.option rshunt=1e12` or `1e9`, `pivrel=1e-5`, `itl1=1000`, `gminsteps=-1`, `noopiter`
and KLU did not remove it (with pivrel lowered, the OSDI devices' internal thermal nodes `#t` were
reported instead).

**Fix.** (1) The code inverters went from 1 to 2 fins (drv_pu_leg `ninv=2`), which cleared the
tt and ff cases of driver_leg_rv but not all. (2) driver_ron steps the code through the 32 values
in one slow transient (500 ps a code, read 2 ps before each step, settled to 5 mohm) instead of 32
fresh ops. (3) The transient benches start with `optran 0 0 0 1p 300p 0` (operating point by a
short transient), which clears predrv_bbm at every corner. (4) driver_leg_rv, a DC sweep, for
which `optran` failed ("Transient op failed, timestep too small" at the data gate's node), gives
the five zb_i their levels with `.nodeset`. Any bench that instantiates drv_pu_leg (the receiver's
ODT, the ZQ replica) meets the same trap and needs (3) or (4).

**Later.** drv_pu_leg now takes its code active-low (zn0..zn4 drive the code switches' gates
directly) and holds no code inverters, so the zb_i nets are gone. driver_leg_rv runs its `op` and
DC sweeps with no `.nodeset` and no singular-matrix line at tt (code 15), ss (24) and ff (9), and
the figures did not move; its nodesets were removed. driver_ron keeps the one slow transient (not
retried as 32 ops), and the transient benches keep `optran`. No deck needed `.option noopiter`.
