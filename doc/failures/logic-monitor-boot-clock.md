# Reference monitor tripped during the bench's boot

The loop bench's wrapper boots the logic on a clock of its own in the first nanosecond of the transistor run. When it drove clk_hk and clk_logic from the same boot clock, the reference monitor flagged a lost reference during the boot and the sequencer went to the lost state. The monitor's echo passes two synchroniser stages on clk_logic and two on clk_hk, so with equal clocks it needs about four clk_hk cycles, while a request left for three clk_hk cycles counts as a loss.

The wrapper now runs clk_hk six times slower than its boot clock. In the product the echo arrives within one clk_hk cycle as long as clk_logic is above roughly three times clk_hk (150 MHz), and clk_logic runs at 450 to 550 MHz against a 50 MHz clk_hk.
