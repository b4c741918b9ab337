# Placement target above the slow corner's swing

A placement target of 576 or 640 DAC codes lost the line's swing at ss, 1.8 GHz, in the logic's mirror with the element's NQS table: the rises came at bands 5 to 9, where the slow table keeps the swing only up to 0.35 to 0.39 V, and 576 codes is 0.374 V at 0.665 V. Every tap read the same, the placement started the search again, and it never locked. The quasi-static view at 2.0 GHz searched again as well (`python3 model/choose_placement.py --sweep`, model, at 2326ecd).

The target stays at 512, which places the slow corner at 0.33 V and locks every run. The fast corner would want more of the element below its lock point to cover the whole temperature and supply range, so the target and the ceiling are to be fixed from the line bench's tables at the ends of the ranges, in both views of the element.
