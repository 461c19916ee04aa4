# vref_dac: the PMOS-only tap tree's operating point fails at reltol=1e-5

Seen: with the string and PMOS-only tree, benches/vref_dc.sp (64 fresh operating points, one a
code) as written for the divider, with `.option noopiter reltol=1e-5 rshunt=1e12`, failed at
ff at codes 34 and 45: dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed, with NaN on every node (vddq too) and "Timestep too
small; trouble with node c0". Trials at one code each:
- without noopiter: ff code 4 failed instead, then tt code 45 in the 64-code loop (the same code
  alone converged, so the failing codes depend on what was solved before);
- gmin=1e-11, itl1=1000, gminsteps=50, vntol=1e-7, abstol=1e-13: still failed at ff code 4;
- rshunt=1e11, pivrel=0.1 or 0.01, pivtol=1e-18, or deleting the wire capacitors (which only
  reorders the matrix): that code converged; but the full loop with noopiter, reltol=1e-5 and
  pivrel=0.1 then failed at ff (NaN) and gave a wrong point at tt (24 mA from VDDQ at one code),
  with pivtol=1e-18 added it gave "singular matrix" at ff, and with rshunt=1e11 and pivrel=0.1
  the transient operating point at ff ran for 14 minutes without end (stopped);
- `.nodeset` of all 62 tree nodes and vref at 0.7 VDDQ: with noopiter the three ff codes
  converged but tt code 45 gave "singular matrix" (a tree switch's internal drain node #di);
  without noopiter all four codes tried failed;
- klu: converged with "singular matrix" warnings.

Cause (in part inferred): a tree node is tied to its tap only through pmos switches, which
conduct only while the node sits more than a threshold above their gates. From the start of
the operating point (every node at 0 V) the whole tree is off and its 62 nodes hang on
sub-threshold currents of pA, against 100 ohm string units: a badly conditioned matrix, in which
the pivot order decides whether a Newton step blows up (the NaN); the tight reltol asks for
more iterations in that regime. The transmission-gate tree converged with gmin stepping, its
nmos halves conducting from 0 V.

Fix: the benches keep noopiter and rshunt=1e12 and use the default tolerances
(`.option noopiter rshunt=1e12`): all 64 codes converge at tt, ss and ff with no singular matrix
(at tt two codes need true gmin stepping after dynamic gmin stepping fails, and recover). The
figures agree with those at reltol=1e-5, where that converged, to under 1 uV (0.0003 LSB); the
default tolerance costs no accuracy that the figures show.
benches/vref_track.sp, benches/vref_settle.sp and benches/vref_ron.sp run with the same options.
Open: the lane's deck holds the same tree; if its operating point fails there, the first things
to try are the default reltol, rshunt=1e12 and noopiter, and the pivot options.

Since then (7-bit block): with pmos_rvt in the whole upper half of the tree, source stepping
failed at ff too, at every code tried; rvt at two levels only converges everywhere, and
benches/vref_track.sp and vref_settle.sp now use gminsteps=0 as well (docs/notes/vref-7bit-range.md).
