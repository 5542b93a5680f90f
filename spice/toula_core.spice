* TOULA regulator with its feedback node split (FB from the divider, INP into the OTA)
* The stability bench breaks the loop between FB and INP; toula.spice joins them.

.subckt toula_core VIN VREF VOUT VSS FB INP TRIM0 TRIM1 TRIM2
xbias   VIN VSS VBN toula_bias
xota    VIN VSS VBN ISENSE INP VREF GATE SENSE OTA_TAIL toula_ota
xboost  VIN VSS VBN SENSE INP VREF GATE OTA_TAIL toula_boost
xpass   VIN GATE VOUT ISENSE toula_pass
xmiller GATE VOUT toula_miller
xdiv    VOUT FB VSS TRIM0 TRIM1 TRIM2 toula_divider
xcout   VOUT VSS toula_cout

* Estimated loads of the routes between cells, about 0.1 fF/um of met1/met2 over field with
* fringe. The cells are drawn and extracted, but these routes are not drawn yet, so they stay.
* GATE: OTA output to the pass array and the Miller top plate, about 300 um
cw_gate   GATE   VSS 30f
* FB and INP: divider tap to the input pair, about 150 um
cw_fb     FB     VSS 15f
cw_inp    INP    VSS 5f
* VREF: pin to the INN gate, about 200 um
cw_vref   VREF   VSS 20f
* VBN: bias cell to the OTA tail, about 100 um
cw_vbn    VBN    VSS 10f
* ISENSE: replica at the end of the pass array to the OTA, about 300 um
cw_isense ISENSE VSS 30f
* VOUT: pass drains to the divider, Cout and the load pin, 2 mA on wide met3, about 1 mm
cw_vout   VOUT   VSS 200f
.ends toula_core
