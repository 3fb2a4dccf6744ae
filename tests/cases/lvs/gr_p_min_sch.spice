.subckt gr_p_min b
.ends gr_p_min
