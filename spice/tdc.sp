* knitclock time-to-digital converter

.subckt tdc up dn reset word15 word14 word13 word12 word11 word10 word9 word8 word7 word6
+ word5 word4 word3 word2 word1 word0 sign vdd vss

* start falls on the earlier edge, stop rises on the later edge
* The start path's buffer, inverter pair and gate load match it to the stop path, so that
* the count is zero only within one step of zero offset at every corner.
Xgates up dn start stop vdd vss tdc_start_stop

* delay line
Xstage1 start line1 stop reset word0 vdd vss tdc_stage
Xstage2 line1 line2 stop reset word1 vdd vss tdc_stage
Xstage3 line2 line3 stop reset word2 vdd vss tdc_stage
Xstage4 line3 line4 stop reset word3 vdd vss tdc_stage
Xstage5 line4 line5 stop reset word4 vdd vss tdc_stage
Xstage6 line5 line6 stop reset word5 vdd vss tdc_stage
Xstage7 line6 line7 stop reset word6 vdd vss tdc_stage
Xstage8 line7 line8 stop reset word7 vdd vss tdc_stage
Xstage9 line8 line9 stop reset word8 vdd vss tdc_stage
Xstage10 line9 line10 stop reset word9 vdd vss tdc_stage
Xstage11 line10 line11 stop reset word10 vdd vss tdc_stage
Xstage12 line11 line12 stop reset word11 vdd vss tdc_stage
Xstage13 line12 line13 stop reset word12 vdd vss tdc_stage
Xstage14 line13 line14 stop reset word13 vdd vss tdc_stage
Xstage15 line14 line15 stop reset word14 vdd vss tdc_stage
Xstage16 line15 line16 stop reset word15 vdd vss tdc_stage

* load the last stage as the others, five fins as a stage input
* Gate load only: each drain is tied to its source, so no unloaded output node switches in
* a fraction of a picosecond (with a floating output the loop runs stopped there).
Nendp vdd line16 vdd vdd pmos_lvt l=20n nfin=5
Nendn vss line16 vss vss nmos_lvt l=20n nfin=5

* sign, dn not yet high at the up edge
* The up edge passes two inverters, which cancel the delay of dn inside the sampler stage, and
* a gate load on the delayed dn moves the sign flip to within 2.5 ps of zero offset.
Xsigndelay up sign_data up_late vdd vss tdc_sign_delay
Xsign dn sign_data up_late reset sign vdd vss tdc_stage

.ends tdc
