# Level-set catcher held by a long grant

The first retimer used NOR latches as catchers, set while a grant was high and cleared by a pulse after the sample. A grant lasts the phase error plus the reset delay, so at large errors it was still high when the clear came, and the set-dominant latch came straight back. The flag then carried the same decision into the next logic cycle. A reset-dominant latch would have lost a grant that started inside the clear instead.

Fix: each catcher is an edge flop like the front end. A grant edge sets it, the clear resets it, and a grant still high after the clear cannot set it again. Only grant edges now need to stay clear of the sample and clear window.
