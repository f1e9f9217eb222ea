* tdc_stage: one Vernier stage, the drawn unit of the line
.subckt tdc_stage a_in a_out b_in b_out q qb vbn vdd vss
xslow a_in a_out vbn vdd vss buf_starved
xfast b_in b_out vdd vss buf_fixed
xarb a_out b_out q qb vdd vss arbiter
.ends tdc_stage
