* ==============================================================================
* channel_known.spice  channel stand-in with known S-parameters
* ==============================================================================

.subckt channel v_near v_far a_near a_far b_near b_far gnd
Rv      v_near  v_far   50
Rvshunt v_far   gnd     100
Ra      a_near  a_far   25
Cb      b_near  b_far   1p
.ends channel
