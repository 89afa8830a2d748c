* Test input of tests/test_lane_script.py (not a product file): a cell
* netlist that ngspice cannot run (a device of a model that does not exist),
* standing in for $SIGNOFF_NETLIST so that the lane script must exit non-zero.
.subckt term padp padn vcm vss
XM1 padp vcm padn vss no_such_device w=1u l=1u
.ends term
