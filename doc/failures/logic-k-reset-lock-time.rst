Lock flag after 10 µs from K_RESET
==================================

vista_logic resets K to 5000 DTC steps a reference period, while the tt block record's DTC
(1.62 ps a code) needs about 2,420. Until LMS has halved K, the uncancelled MASH error sets
wide on most cycles, so locked rises 15.2 µs (rate A) and 13.9 µs (rate B) after reset,
although the ring is within 100 ppm after 6.4 µs. With k_init written to the DTC's gain, the
same runs assert locked at 8.9 and 8.6 µs. The fix is a K_RESET at the DTC's gain at the
typical corner: vista_logic and regs now reset K to 2,470 (4 ns over 1.62 ps), and the logic
bench's lock-flag checks pass at both rates (``signoff sim signoff/vista_strobe.toml logic``).
