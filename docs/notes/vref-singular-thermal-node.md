# vref_dac benches: "singular matrix" on a BSIM-CMG thermal node

Seen: benches/vref_dc.sp printed `Warning: singular matrix: check node nld_dqs#t` at tt, and
`check node nld_ctle#t` twice at ss; ngspice then left KLU for Sparse, ran gmin stepping and went on
to plausible figures, but scripts/runspice.py rightly counts any "singular matrix" line as a failed
run. The first time, the two load gates (nmos_lvt nfin=8) sat on the same four nets (drain vdd,
gate vref, source and bulk at ground).

Cause: the warning names the model's internal thermal node (#t; the cards have shmod = 0, so that
node has almost nothing tying it down) and comes from the direct Newton step of the operating
point, which starts from zero; gmin stepping, which ngspice tries next, converges. Two devices that
are exact copies on the same nets make the matrix singular outright.

Fix: the benches set `.option noopiter`, which skips the direct step and goes straight to gmin
stepping: no warning at tt, ss or ff, and benches/vref_dc.sp ran in about 20 s instead of 50 s on
the string-and-tree block (its 64-point DC sweep needed gmin stepping at every point anyway; `.option itl2=300` made it slower,
not faster). The two loads also get distinct drain nets, each through 1 kohm to vdd.

Seen again with the binary-weighted divider (24 transistors, each code a fresh operating point):
`singular matrix: check nodes n.xdac.ninv2_p#t and n.xdac.ninv2_p#di` at tt and
`n.xdac.ninv1_p#t and vq#branch` at ff, at one or two of the 64 codes, with noopiter set, and at
some tolerance settings but not others (reltol 1e-4 and 1e-6 gave it, 1e-5 not, at tt): the
thermal node of a complement inverter's pmos, which sits off with the full rail across it.

Fix: `.option rshunt=1e12` (1 Tohm from every node to ground, which reaches the thermal nodes):
no warning at any code or corner in benches/vref_dc.sp, benches/vref_track.sp or
benches/vref_ron.sp, and the figures unchanged to five digits (vref, at 4 kohm source
resistance, moves by some nV). The lane's deck, which holds the same block, may meet the same
warning; rshunt is the first thing to try there.

With the string and PMOS-only tap tree (150 transistors) the same options hold, but reltol=1e-5
no longer does: docs/notes/vref-pmos-tree-convergence.md.
