* tb_disturb_trip: static read-disturb trip point of the QCCM12T at one corner.
* Template filled by plaquad/benches/bench_column.py (tokens between @ signs); the deck runs in build/.
* The cell netlist is copied in build/ with its storage nodes brought out as ports
* (qccm12t_ports). Word line off; the two storage nodes that a read pulls up from 0 (I1, I3 for
* a stored 0; I2, I4 for a stored 1) are forced together to VX and swept up; the trip point is
* the lowest VX at which one of the two opposite nodes falls through VDD/2. The read's peak
* bump of those nodes (tb_read) is compared with it: margin = trip - bump.
@LIB@
.include @CELLP@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vx vx 0 0
x0 0 vdd vdd vdd 0 @P1@ @P2@ @P3@ @P4@ qccm12t_ports
.control
dc vx 0 @VDD@ 2m
meas dc ta when v(@W1@)=@VHALF@ fall=1
meas dc tb when v(@W2@)=@VHALF@ fall=1
echo RESULT trip_a $&ta
echo RESULT trip_b $&tb
.endc
.end
