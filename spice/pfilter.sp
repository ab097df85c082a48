.subckt pfilter vp vref
Rf vp vref {2.2k*rscale}                             $ sets G with the pump Gm and window, copied in the bias
C2 vp vref {20f*cscale}                              $ R*C2 of 44 ps, a twentieth of the window
.ends pfilter
