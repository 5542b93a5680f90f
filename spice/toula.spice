* TOULA capless LDO, top level

.include toula_core.spice

.subckt toula VIN VREF VOUT VSS
xcore VIN VREF VOUT VSS FB FB toula_core
.ends toula
