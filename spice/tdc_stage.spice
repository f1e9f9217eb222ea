* tdc_stage: one Vernier stage, the drawn unit of the line
* Every stage carries the strobe tap on its stop node, used or not, so the stop chain
* load is the same at every stage and in both lines.
.subckt tdc_stage a_in a_out b_in b_out q qb tap vbn vdd vss
xslow a_in a_out vbn vdd vss buf_starved
xfast b_in b_out vdd vss buf_fixed
xarb a_out b_out q qb vdd vss arbiter
xtap b_out tap vdd vss tap_inv
.ends tdc_stage
