# Icarus and the training engine's packed structs

Met while bringing up the byte's training engine (rtl/vref_train.sv, whose bank holds one
vref_train_pkg::bit_state_t a bit), in the logic bench's reset test (benches/logic/reset_tb.sv,
Icarus 13), run by hand on 2026-12-20 at about 19:45 UTC. Verilator (lint and the cocotb
build) and Yosys's slang frontend took the first form of each; Icarus did not.

- `bank_q[k].field` (a member of an element of an unpacked array of packed structs), on either
  side of an assignment: "Unable to bind variable", or an assertion in elab_expr.cc.
  Fix: every access goes through a whole element (`b = bank_q[k]; ... b.result`, or a temporary
  `t` that is changed and written back whole), and the reset value is a function's return value.
- An enum literal of a package's type in a ternary, and even assigned alone in some places:
  "This assignment requires an explicit cast". Fix: a cast to the enum type
  (`tr_event_e'(...)`), as the language allows anywhere.
- A package must be read before its users: Icarus (and Verilator's lint with -y) stop with "syntax
  error" or "Reference before declaration" otherwise. Fix: the harness's source list and the
  lint target read rtl/vref_train_pkg.sv first; the flow's slang frontend takes any order.
