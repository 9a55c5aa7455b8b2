diode_load in ngspice: an operating point of the netlisted test cell on the kit's tt models
* run from a folder holding diode_load.spice and a link named models to the kit's ngspice models
.lib models/cornerMOSlv.lib mos_tt
.lib models/cornerRES.lib res_typ
.include diode_load.spice
Vtop top 0 1.2
Xdut top 0 diode_load
.control
op
print i(vtop)
.endc
.end
