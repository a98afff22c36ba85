* made-up resistor corners whose rppd has no rzspec
.LIB res_typ
  .param rsh_rppd  = 260.0
.include resistors_mod.lib
.ENDL res_typ
