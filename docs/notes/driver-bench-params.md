# Driver benches: a deck's .param overrode the runspice -D value

**Seen.** driver_leg_rv run with `-D code=0`, `-D code=15` and `-D code=31` printed the same
resistance three times.

**Cause.** runspice writes `-D` values into header.spice, which the deck includes first; the deck's
own `.param code=15` came after the include and won.

**Fix.** A bench's defaults for values that may be set from the command line (`code`, `codeu`,
`codew`, `rcode`) stand before `.include header.spice`, so the header's value, when given, wins.
