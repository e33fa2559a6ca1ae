.. ==============================================================================
.. margin_early-1.rst    first attempt on the early margin at ss
.. ==============================================================================

==========================================
margin_early, attempt 1: the first-cut lane
==========================================

The model bench was run at ss on the first-cut cells, the constant-gm line with its binary bank and the
self-biased rxbuf (bench model, 10^6 bits a lane, commit a047f15, schematic block runs). The worst lane's early
margin at an estimated 1e-12 rate was 52.2 ps against at least 60 ps, and the late margin 22.4 ps. The early side
lost 94 ps to the interval from a mid-bit edge to the boundary edge after it at the decoder input, twice the 45 ps
that the budget allows. The far pad stayed within 14 ps of nominal, so the loss was rxbuf's duty-cycle distortion
and pattern dependence (design notes 3.5 and 8.3). rxbuf was reworked next.
