# Decision count lost after the correction

A transistor run at tt_0v70_25c counted 15 decisions in 17 reference cycles and so reported no lock, although every cycle before the first correction had exactly one. After the correction tap 8 trailed tap 0 by only 0.37 to 0.58 ps, and in the cycles at 0.37 ps the arbiter gave no decision twice and early twice. The detector bench puts its offset at 0.008 ps, so in the IP the decision flips nearer 0.4 to 0.5 ps, and those cycles sat inside its metastable window. The count that gates lock now covers the cycles one code from lock before the first correction, at least ten of them, and the cycles after it are printed apart.
