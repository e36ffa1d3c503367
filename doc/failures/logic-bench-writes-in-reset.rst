Register writes lost while the registers left reset
===================================================

The first logic bench wrote ctrl and k_init two reference cycles after rst_n rose. The
registers are reset by their own synchroniser, which releases them two reference edges after
rst_n, so both writes were dropped. The rate B lock case then ran at rate A, and the rate
switch case started from K_RESET instead of its preset. Every write now waits eight cycles
after rst_n, and the refused-write case reads its registers back.
