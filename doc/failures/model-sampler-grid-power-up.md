# Model bench reads a power-up blip as a tap edge

## Failure

The clean-clone sign-off run at aba6a71 (`.ci/run`), the first with the long-gate stage in the blocks, failed the model bench at tt and ff with "model bench failed: tap 1 has 4 rising edges, expected 3". Every model row at those two corners gave no value. The bench had passed at ss on the same blocks before the merge, and it was not run at tt or ff there.

## Cause

The model bench takes the sampler's rising offset from one short run of the sampler deck, in which eight stand-in tap drivers (output buffer copies) each rise at a fixed lag after ref for three cycles. The deck starts from zero (`uic`). In that run at tt every tap crossed half the supply at 2.5 ps and fell back, while the first stimulus edge comes at about 290 ps. The stand-in drivers' restorers resolve in those first picoseconds, and with the 48-fin restorer inputs they now overshoot on the taps. The ref driver carries the sampler's clock buffer and did not cross. spread_bits counted every crossing of the whole record, so it found four edges where three were driven. The sampler bench's own offset search matches each tap edge to the nearest ref edge and was not affected.

## Fix

spread_bits counts the edges of ref and of every tap from 100 ps on (POWER_UP_PS in benches/sampler.py), and still fails on a count other than the cycles driven. tests/test_sampler.py plants the blip on every tap of a recorded-style table and checks that the lags come out unchanged, and that the same blip at 150 ps is counted and fails.
