* ============================================================================
* replica_column.spice  Replica bitline, detector and sense enable driver
* ============================================================================

.subckt replica_column rwl pre_n read_window rbl_done rbl sae vdd vdda vss

* active replica cells
xreplica0  rbl rwl vdda vss replica_cell
xreplica1  rbl rwl vdda vss replica_cell
xreplica2  rbl rwl vdda vss replica_cell
xreplica3  rbl rwl vdda vss replica_cell
xreplica4  rbl rwl vdda vss replica_cell
xreplica5  rbl rwl vdda vss replica_cell
xreplica6  rbl rwl vdda vss replica_cell
xreplica7  rbl rwl vdda vss replica_cell
xreplica8  rbl rwl vdda vss replica_cell
xreplica9  rbl rwl vdda vss replica_cell
xreplica10 rbl rwl vdda vss replica_cell
xreplica11 rbl rwl vdda vss replica_cell

* idle replica cells, load only
xreplica12 rbl vss vdda vss replica_cell
xreplica13 rbl vss vdda vss replica_cell
xreplica14 rbl vss vdda vss replica_cell
xreplica15 rbl vss vdda vss replica_cell

* ----------------------------------------------------------------------------
* Precharge, detector and sense enable
* ----------------------------------------------------------------------------
* Both sides go to rbl, so no node floats. The second drain stands in for
* the write driver and sense amplifier junctions that a bitline carries.
xprecharge rbl rbl pre_n vdd precharge

* detector and sense enable driver
xsae_driver rbl read_window rbl_done sae vdd vss sae_driver

* ----------------------------------------------------------------------------
* Estimated wire
* ----------------------------------------------------------------------------
* rbl as a bitline. rwl over 16 columns at 1.5 fF each, as extracted for a
* word line, and down the active cells.
cwire_rbl rbl vss 12f
cwire_rwl rwl vss 26f

.ends replica_column
