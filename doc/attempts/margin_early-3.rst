.. ==============================================================================
.. margin_early-3.rst    third attempt on the early margin at ss
.. ==============================================================================

=========================================================
margin_early, attempt 3: unary line with a VDD over R bias
=========================================================

The line was rebuilt with six current-starved stages, a unary bank of 31 MIM units and a replica bias that holds
0.6 VDD across a res_high_po, with the reworked rxbuf in front (design notes 4.11 to 4.15). The model bench at ss
(10^6 bits a lane, commit 212b8c9) gave 54.2 ps early and 60.4 ps late. The worst lane's early side lost 42.7 ps to
the line's distortion (a rising edge after a 500 ps pulse comes early because the unit capacitors lag their node
behind the minimum switches), 33.7 ps to drift (30 mV of supply moves tau at code 6 by about 33 ps, because the
switches rather than the sources carry the current for much of each ramp), 23.6 ps to the residual and 11.1 ps to
the interval. Meeting 60 ps needs the line's distortion and supply slope brought to their budgets of 10 ps each
(the next steps named in design notes 4.13 and 4.15: bottom-plate unit switching or a restoring inverter behind
each node, and wider switches).
