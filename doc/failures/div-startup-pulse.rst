Div pulse before the ring starts
================================

With the ring as the clock, the div testbench failed at ss with "div edges fall outside the VCO
edges". The transient starts with ``uic``, and the retiming flops of the chain came up with div
high at 0.2 ns, while the ring only gave its first edge at 0.7 ns because the bias cell starts
slowly at ss. No VCO edge launched that pulse, so the cycle count had nothing to tie it to.

The testbench now drops div edges that come before the second VCO edge. The pulse still moves
the sequencer on by one state, so the sequence ends with three tail states, and the last scored
modulus always completes its cycle before the run stops.
