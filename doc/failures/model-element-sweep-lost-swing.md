# Model bench element sweep started on a line without its swing

With DAC_CEILING raised to 1022, the model bench's element sweep runs each coarse code from 0 V up to the ceiling's level, two periods a level, in one transient. At the highest coarse code before the next one the line, far longer than T, lost its swing near the top levels, and two periods at the next code's 0 V level were not enough for the edges to pass again. The clean-clone CI run at 019579d stopped the model bench at tt and ss with "the line at coarse 23 has no swing with the element at its lowest level" (coarse 8 at ss), and every model row had no figure there.

Fix: the first level of each coarse code runs eight periods (ELEMENT_FIRST_CYCLES). `python3 benches/model.py --corner tt_0v70_25c` and `--corner ss_0v665_105c` at cc249af then met every model row (schematic characterisation, model loop).
