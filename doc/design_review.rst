Second review of the plan: cases and what became of them
=========================================================

The cases below came from a second reading of the plan and the specification (no simulation was
made by that review). Each entry says, in the project's own words, whether the case held for the
plan, and what the project does about it.

1. An invalid sample hidden in a statistic
------------------------------------------

The case held for the plan. The write-margin rows judge only the mean and sigma of 40 samples, so a
sample that printed a "failing value" (0 mV for a cell that never flips) would be averaged away: 39
samples at 400 mV and one at 0 give mean - 4 sigma = 137 mV, a pass. The sense-offset sigma row is
worse: 40 samples that all find nothing and print one value give sigma 0.

What the project does: every sampled bench treats an invalid sample as a failed run, not as a
figure. revmeas.wm prints no wm_mv and exits non-zero for a flip before the word line leaves ground,
no flip, or a wrong starting state; revmeas.offset prints no offset_mv for a ramp whose decision
never changes, changes at the first strobe or more than once, or sits between logic levels;
revmeas.snm refuses garbled or missing curves. signoff then reports the row as not measured, so the
whole row fails. Each rule has its test (tests/test_wm.py, tests/test_offset.py, tests/test_snm.py).
Status: fixed.

2. The sequencer's start and handshake
--------------------------------------

The case held for the plan: the plan gives the access sequencer no start, read/write or ready
signal, so a free-running counter would let a user change the address during slot 2 of a write and
overwrite another word, while the sequencer's own bench, counting slots from reset, passes.

What the project does: the sequencer is not built yet (third release). Its description in the
pending list now carries the rule: ports clock, reset, request, write and ready; a request is taken
only while ready is high, and that edge starts slot 0; idle and reset outputs equal those of slots
4-7. Its bench must include a request that arrives while ready is low. Status: not built yet
(listed).
