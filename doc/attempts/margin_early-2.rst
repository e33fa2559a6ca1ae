.. ==============================================================================
.. margin_early-2.rst    second attempt on the early margin at ss
.. ==============================================================================

=========================================
margin_early, attempt 2: rxbuf reworked
=========================================

rxbuf was rebuilt with its trip point set by a replica inverter and a low-threshold input stage, which brought
the decoder-input intervals at ss to 22.6 ps (mid-bit to boundary) and 15.2 ps (mid-bit to mid-bit) in rxfront_tb
(commit 75bd1be). The model bench at ss on this rxbuf and the first-cut line (10^6 bits a lane, commit aee55fc)
then gave 36.1 ps early and 37.7 ps late. With the interval inside its budget, the line set the margin. A rising edge after a 500 ps pulse
was 54 ps faster than the mean of the four data delays, the largest step next to a trained code was 46 ps, and
30 mV of supply moved tau by 19 ps, each against a budget of 10, 25 and 10 ps. The line was reworked next.
