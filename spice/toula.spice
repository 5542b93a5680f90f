* TOULA capless LDO, top level

.include toula_core.spice

.subckt toula VIN VREF VOUT VSS TRIM0 TRIM1 TRIM2
xcore VIN VREF VOUT VSS FB FB TRIM0 TRIM1 TRIM2 toula_core
.ends toula
