* Cacsam shared parameters: wire-load classes and junction geometry

* Wire loads, scaled by wire_scale (2 for the doubled-wire report) and c_spread
.param cw_local = {0.15f * wire_scale * c_spread}
.param cw_stage = {0.40f * wire_scale * c_spread}
.param cw_route = {1.00f * wire_scale * c_spread}
.param cw_clock = {2.00f * wire_scale * c_spread}

* Junction area and perimeter a fin, for BULKMOD = 1.
* One fin pitch (27 nm) by a half contacted poly pitch plus contact (44 nm).
.param ajf = {27n * 44n}
.param pjf = {2 * 44n}
