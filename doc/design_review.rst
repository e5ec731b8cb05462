TUNREF: second review of the plan
==================================

Cases found by reading the plan and the specification (no simulation), and what the design does about each.
Each case below held for the plan; each is answered in the circuit and kept as a bench of the project's own
configuration (``signoff/tunref.toml``).

Case 1: start-up froze the chopper
----------------------------------

The plan held the chopper in one state while NT was high during start-up. Chopping then cannot remove the
amplifier's offset: with a 3-sigma offset of 10 mV and a feedback factor of about 1/11.6 the start-up loop
settles about 116 mV away from 1.25 V, so either NT never falls or chopping starts with that error still to
recover, and start-up runs past 200 us. The nominal corners carry no offset, so the plain ``startup`` row would
not show it.

Fixed. NT only closes the notch switches (``tunref_clkgen``: NT forces NA = NB = 1 and is cleared on a notch
edge); the chopper runs from the first clock edge. The ``startup`` bench runs the product and two copies with a
10 mV offset of each sign inside the choppers and reports the latest settling of the three (CI run of commit
e2eb4c0: 60.1 us at tt, 54.9 us at ss_cold, 40.3 us at ff_hot, against 200 us).

Case 2: the OTA's mirror after the only output chopper
------------------------------------------------------

With the output chopper ahead of the mirror, the mirror's mismatch adds a constant, unchopped output current,
worth about 0.36 mV of input offset (1 sigma) against a 60 uV row.

Fixed. ``tunref_ota`` has a second chopper between the mirror devices' drains and their cascodes, on the same
phases, so the two mirror devices exchange branches every half period. The ``offset`` row over 30 mismatch
samples at tt answers it (CI run of commit e2eb4c0: largest residual 39.5 uV against 60 uV).

Case 3: a trim step needs a ninth of a square
---------------------------------------------

One 1.2 mV step of VREF needs about 35 ohm of the leg's resistance, a fraction of a square of res_high_po, which
cannot be a unit segment; contact resistance would swamp the ladder's grading.

Fixed. ``tunref_trim`` puts an 8-unit shunt across TTOP-TBOT, which carries the leg current, and a 236-unit
string of whole unit segments in parallel with it; taps are 2 to 4 units apart. The replica in series with SA
(``tunref_core``, 30 unit segments) gives SA a source resistance like SB's, about 25 kOhm at tt (design review
R5). The ``ladder`` bench measures VREF at all 64 codes at tt
(results in the project's review table, R12).
