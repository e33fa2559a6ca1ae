.. ==============================================================================
.. margin_late-3.rst    third attempt on the late margin at ss
.. ==============================================================================

=====================================================
margin_late, attempt 3: a wider output inverter
=====================================================

The line's output inverter sets how the falling and rising edges of md follow s5's slow ramp, and so part of the
distortion that the late side loses. With Xob at 9/17.5 um in place of 6.9/13.5 um (drawn and extracted, not
committed), bench model at ss on the extraction gave 109.8 ps early and 44.8 ps late, against 102.4 and 46.6 ps
for commit 27ed5e3, and the ring half-period moved to 17.3 ps under tau at lane 0's code.

Outcome: missed by 15.2 ps, worse than without the change. margin_late stands pending at ss with 46.6 ps
(commit 27ed5e3, extracted). Its items are the ring's offset at ss, 30.4 ps of drift and 51.3 ps of distortion
and interval, the last two each several times their budgets (design review R21), so the next step is the line's
distortion and drift, not a trim.
