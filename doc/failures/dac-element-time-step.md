# Element runs that depend on the time step

The element's long channels are quasi-static in the kit's cards, and in a transient they do not conserve charge at the mid-node edges unless the step is very small. With the element alone driven through 100 kOhm into 1 pF from 0.35 V at tt, vtrkp's period mean over 90 to 100 ns read 352.05 and 352.08 mV at 0.25 and 0.5 ps, 352.95 mV at 1 ps and 355.4 mV at 2 ps, and trap and gear behaved alike. Breakpoints that force 1 ps steps only during the edges did not help. On the DAC's deck this made a release read -0.19 mV at 2 and 3 ps where 0.25 and 0.5 ps gave -0.04 mV, and the slow time constant read 116 and 91 ns at 10 ps against 123 and 111 ns at 1 ps. A DAC deck with the element costs about 2 CPU seconds a nanosecond at 1 ps, because every one of its 170 devices is evaluated at the element's steps.

Fix: the bench runs the fast path at 20 ps, where 10 ps gave the same figures to 0.5%, the release from a settled start at 1 ps, which agreed with 0.5 ps to 3 uV, and takes the slow time constant apart. The DAC alone gives its own time constant at large steps, and the element alone behind ideal parts gives its capacitance at 0.5 ps, a linear sum since the slow path is linear. Any whole-IP bench with the element at 2 or 3 ps will see the same drift on vtrkp and vtrkn.
