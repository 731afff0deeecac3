# Drawn LO buffer: LOP and LON wiring capacitance 4 % apart in the first cut

**Seen.** The first extraction of the LO buffer that passed DRC and LVS
(`signoff extract signoff/lo_buffer.toml`) gave LOP 10.64 fF and LON
11.06 fF of wiring capacitance, 4.0 % apart against the 2 % of the
lo_cap_balance row. By the net at the far end, LON had 0.5 fF more to VXN
and 0.2 fF more to TAIL, and LOP 0.3 fF more to VSS.

**Cause.** The pair and sink rows are each mirror-symmetric with LOP and
LON exchanged, but their bands are stacked one above the other, and that
stacking is not. (1) In the sink row LON's band lay on top, 0.3 µm below the
Metal2 ends that carried VXN out from the gate bus to both sides; LOP's band
lay below, over the VSS rail. (2) The pair's lower row has LON's band next
to the tail array's TAIL band.

**Fix.** LON's band in the sink row is now the lower one, so LOP's lies
under the VXN bus and makes up for the share of the pair rows' wiring that
LON takes beside the tail array; that alone gave 1.6 %. The VXN bus then
left on Metal1 along its own track instead of Metal2 ends (the row's end
dummies take their gate contacts below, with the VSS rail moved down past
them), and the VXN trunk to the PMOS mirror got a mirror image on the left
as far as the LO lines reach. The extraction then gave LOP 10.75 fF and LON
10.81 fF (0.6 %).
