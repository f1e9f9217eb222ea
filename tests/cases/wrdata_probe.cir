wrdata layouts written by ngspice, for the reader's tests
vin a 0 pulse(0 1.2 0.2n 100p 100p 0.4n 1n)
x1 a b load
.subckt load input output
r1 input a_long_internal_node_name 500
r2 a_long_internal_node_name output 500
c1 output 0 100f
.ends
.control
set num_threads=1
tran 50p 1.2n
set wr_singlescale
set wr_vecnames
wrdata wrdata_single_names.txt v(a) v(x1.a_long_internal_node_name) v(b) i(vin)
unset wr_vecnames
wrdata wrdata_single.txt v(a) v(x1.a_long_internal_node_name) v(b) i(vin)
unset wr_singlescale
wrdata wrdata_pairs.txt v(a) v(x1.a_long_internal_node_name) v(b) i(vin)
set wr_vecnames
wrdata wrdata_pairs_names.txt v(a) v(x1.a_long_internal_node_name) v(b) i(vin)
.endc
.end
