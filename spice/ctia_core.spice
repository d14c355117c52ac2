* ------------------------------------------------------------
* ctia_core.spice : CTIA amplifier with its coupling network
* ------------------------------------------------------------
.subckt ctia_core avdd vss din vdet g out fb vbp vcp vcn vbn sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b rst rstb drst drstb

Xamp avdd vss g out vbp vcp vcn vbn ctia_amp
Xnet avdd vss din vdet g fb sel0 sel1 sel2 sel3 sel0b sel1b sel2b sel3b rst rstb drst drstb ctia_net

.ends ctia_core
