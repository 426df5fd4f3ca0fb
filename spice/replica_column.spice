* ============================================================================
* replica_column.spice  Replica bitline and sense timing detector
* ============================================================================

.subckt replica_column rwl pre_n rbl_done rbl vdd vdda vss

* active replica cells
xreplica0  rbl rwl vdda vss replica_cell
xreplica1  rbl rwl vdda vss replica_cell
xreplica2  rbl rwl vdda vss replica_cell
xreplica3  rbl rwl vdda vss replica_cell

* idle replica cells, load only
xreplica4  rbl vss vdda vss replica_cell
xreplica5  rbl vss vdda vss replica_cell
xreplica6  rbl vss vdda vss replica_cell
xreplica7  rbl vss vdda vss replica_cell
xreplica8  rbl vss vdda vss replica_cell
xreplica9  rbl vss vdda vss replica_cell
xreplica10 rbl vss vdda vss replica_cell
xreplica11 rbl vss vdda vss replica_cell
xreplica12 rbl vss vdda vss replica_cell
xreplica13 rbl vss vdda vss replica_cell
xreplica14 rbl vss vdda vss replica_cell
xreplica15 rbl vss vdda vss replica_cell

* precharge
* Both sides go to rbl, so no node floats. The second drain stands in for
* the write driver and sense amplifier junctions that a bitline carries.
xprecharge rbl rbl pre_n vdd precharge

* detector
xdetector rbl_done rbl vdd vss sg13g2_inv_1   $ smallest kit inverter, least load on rbl

* estimated wire, as on a bitline
cwire_rbl rbl vss 12f

.ends replica_column
