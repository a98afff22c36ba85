* made-up resistor corners without rsh_rppd
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rsil  = 7.0
.include resistors_mod.lib
.ENDL res_typ
