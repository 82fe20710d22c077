* Corner library written for the surrogate tests; the numbers are made up
.LIB mos_tt
  .param dev_nmos_mobility = 1.0
  .param dev_nmos_oxide = 2.0
  .param dev_pmos_mobility = 3.0
  .param dev_pmos_oxide = 4.0
  .param dev_pmos_fixed = 5.0
.ENDL mos_tt
.LIB mos_ss
  .param dev_nmos_mobility = 1.2
  .param dev_nmos_oxide = 2.4
  .param dev_pmos_mobility = 3.6
  .param dev_pmos_oxide = 4.2
  .param dev_pmos_fixed = 5.0
.ENDL mos_ss
.LIB mos_ff
  .param dev_nmos_mobility = 0.8
  .param dev_nmos_oxide = 1.8
  .param dev_pmos_mobility = 2.6
  .param dev_pmos_oxide = 3.9
  .param dev_pmos_fixed = 5.0
.ENDL mos_ff
.LIB mos_sf
  .param dev_nmos_mobility = 1.1
  .param dev_nmos_oxide = 2.2
  .param dev_pmos_mobility = 2.8
  .param dev_pmos_oxide = 3.95
  .param dev_pmos_fixed = 5.0
.ENDL mos_sf
