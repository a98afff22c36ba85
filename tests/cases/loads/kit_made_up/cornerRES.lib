* made-up resistor corners with their own rppd values
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 300.0
.include resistors_mod.lib
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 330.0
.include resistors_mod.lib
.ENDL res_wcs
