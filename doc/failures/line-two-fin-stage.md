# Two-fin stage leaves no room for the header drop

With 2-fin slvt inverters and all six bank bits on the mid node, the line took 413 ps at code 0 at ss_0v665_105c behind the first header (rvt at 240 nm, vddl near 0.59 V), against 410 ps allowed. On an ideal supply the same line took 363 ps, so the header drop alone cost 50 ps, and the fine range needs that drop to grow further at high fine codes. These were transistor runs of a development copy of the line bench with a 14-code coarse sweep.

Fix: 3-fin inverters. The same line on an ideal supply took 275 ps at ss. The bank capacitors and switches were scaled up with the drive, which gave 306 ps at code 0 at ss behind the new header and still left room for the fine-range drop.
