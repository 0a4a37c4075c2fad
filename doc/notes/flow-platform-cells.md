# Standard cells that fail Magic's DRC in the flow's GDS

The phase generator's first routed layout passed the routing DRC and the platform's KLayout deck,
but Magic's full sky130A deck found 19 licon.8a markers (poly overlap of a poly contact under
0.08 um). All of them lay inside the nine clkdlybuf4s15_1 buffers that the flow had put on the ports,
and one more inside an a2111oi_0. Each of those cells, read alone from the flow platform's GDS,
shows the same markers, while the kit's own GDS of the same cells is clean, so the platform's copy of
these cells differs from the kit's. The KLayout deck that the flow runs has its front-end rules off
and does not see them.

Fix: `flow/config.mk` lists the three cells under DONT_USE_CELLS, and `flow/run.sh` runs Magic's full
deck on the final GDS and adds its count to `flow.violations`. The flow now uses clkdlybuf4s25_1 for
the port buffers and reports 0 from routing, KLayout, Magic, antennas and unrouted nets.
