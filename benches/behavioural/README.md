# Behavioural reference blocks (not IP; signoff never runs them)

Each file here defines a subcircuit with the same name and ports as a block of circuits/, built of
B-sources, XSPICE code models and ideal delays. The lane was first closed on these, then each block
was swapped for its transistors and the lane rerun at typical after each swap
(`benches/lane/lane.py --behavioural NAME,NAME,...`, docs/notes/lane-bring-up.md). They are a
labelled reference for debugging the lane: a transistor block that breaks the lane can be put back
to its behavioural stand-in to find which one it is. No figure of the specification comes from them.
