# First window of the coarse search at ss, 2.2 GHz

`make tracking-span` at d7d6734 stopped at ss_0v665_105c in the 2.2 GHz placement, in the DAC-0 run over coarse 1 to 4 that settles the first code past the period: "no edge passes the line at codes [(1, 0)]". Coarse 1 was the run's first code, and its window opened four periods after the start. There the dummy stage's mid node swung to less than 90% of vddl (0.558 V), while the line already read 399.5 ps. The next three codes passed (415.0, 434.7 and 454.2 ps). The band sweep already waits six periods, because the long-gate line at ss takes about that long to settle from its initial state.

Fix: the coarse search's runs around the first code past the period start for six periods, as the band sweep does, and only its probe over every eighth code keeps four. Run again on its own, the search at that end gave 396.3 ps at coarse 1 with every node swinging, and it settled on coarse 5 (474.0 ps) with coarse 4 at 454.2 ps.
