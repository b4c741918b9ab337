* Cacsam jitter bench: the tap 8 buffer alone into its loads, for charge kicks on its nodes
.include header.spice
.include cells.spice

.param period=500p vddl=0.55 stop=5n
* The bench sets replay=1 and drives t8p and t8n with one period of the line's own tap 8
* rails in every cycle, and kick_sources to the number of its kick sources Ikick0, Ikick1 and so on.
.param replay=0 kick_sources=0
.csparam kick_sources={kick_sources}

Vdd vdd 0 {vdd}
Vss vss 0 0

* rails at the line's swing, with a stage-like 25 ps edge
.if (replay == 0)
Vinp t8p 0 pulse(0 {vddl} {period/5} 25p 25p {period/2-25p} {period})
Vinn t8n 0 pulse({vddl} 0 {period/5} 25p 25p {period/2-25p} {period})
.endif

Xb8 t8p t8n vdd tap8 out8 vdd vss cacsam_outbuf
Cadc8 out8 vss {10f*c_spread}
Ctap8 tap8 vss {cw_clock}

.options method=trap reltol=1e-4
.tran 0.1p {stop} 0 0.5p uic

.control
set wr_singlescale
set wr_vecnames

* kick currents
set kicks = ( )
let k = 0
while k < kick_sources
  set kicks = ( $kicks "@ikick{$&k}[current]" )
  let k = k + 1
end
save all $kicks

rusage time
run
wrdata jitter_buffer.txt v(out8) $kicks
rusage time
echo cacsam_run_complete
.endc
.end
