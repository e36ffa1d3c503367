Pump trim counted down on every cycle
=====================================

The running sum in ``pump_trim`` added ``1'sd1`` when div led. A signed one-bit literal of 1 is
-1, so both sense values pulled the sum down. Yosys (slang) flagged the literal as too large for
its width. The sum now adds and subtracts a literal of its own width.
