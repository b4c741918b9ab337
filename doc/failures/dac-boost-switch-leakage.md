# Boost switch leaking through its PMOS

The vtrkn boost ladder first held every leg high while disabled, so its output sat at vdd and its switch's PMOS saw zero gate voltage. At ss that sram PMOS leaked 12 nA into ln, and vtrkn moved by 0.13 mV between fast high and fast low, a step that the slow path would then settle after every release. An lvt switch of the same resistance would have leaked about 17 nA through its NMOS alone.

Fix: both boost ladders hold every leg low when disabled, so the leaking device is the NMOS at zero gate voltage, about 1 nA at ss in the sram flavour, and the settled levels of the two modes differ by at most 21 uV at ss over the seeds.
