ankercharge bias lines on replica OTA fingers

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vbn 10u
Vcmi vcmi 0 0.5

Xbias vdd 0 vbn vbp vbpc vbnc vbcm vcmi ankercharge_bias

* OTA FINGERS
* Single fingers of the OTA on the bias lines, drains held where the OTA's nodes rest, so a
* line that is miswired or a cascode pushed out of saturation shows up as a current error.
Vsink sinkd 0 0.5
Xsinkc sinkd vbnc sinks 0 sky130_fd_pr__nfet_01v8 w=11.25 l=1 ad=3.26 as=3.26 pd=23.08 ps=23.08
Xsink sinks vbn 0 0 sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
Vcm cmd 0 0.5
Xcmc cmd vbnc cms 0 sky130_fd_pr__nfet_01v8 w=11.25 l=1 ad=3.26 as=3.26 pd=23.08 ps=23.08
Xcm cms vbcm 0 0 sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
Vsource sourced 0 1.1
Xsourcec sourced vbpc sources vdd sky130_fd_pr__pfet_01v8 w=18.75 l=0.5 ad=5.44 as=5.44 pd=38.08 ps=38.08
Xsource sources vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58
* The PMOS reference mirrors vbn without a cascode, so it carries 3 to 7 % more than the input
* at the corners. A copy of its pull-down with the drain at vbp gives the current it copies.
Eref refe 0 vbp 0 1
Vref refe refd 0
Xref refd vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* a tail finger with its 200/24 um share of the input pair, which sets the tail node as in the OTA
Vpair paird 0 0.2
Xpair paird vcmi tail vdd sky130_fd_pr__pfet_01v8_lvt w=8.333 l=1 ad=2.42 as=2.42 pd=17.25 ps=17.25
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* EXPECTED CURRENTS
* 16 um of reference sink carry the 10 uA, and 20 um of reference source carry what the
* reference's pull-down copies. The CMFB reference sets vbcm so that the currents into and out
* of a fold node balance, here for one OTA half: 12 source fingers and half of 24 tail fingers
* in, 8 sink fingers on vbn and 4 on vbcm out.
.param iref = 10u
.param isink = {iref * 18 / 16}
.csparam isink = {isink}

.control
set num_threads=1
save i(vsink) i(vcm) i(vsource) i(vpair) i(vref)
op
let sink = abs(i(vsink))
let source = abs(i(vsource))
let isource = abs(i(vref)) * 12.5 / 20
let fold_in = 12 * source + 12 * abs(i(vpair))
let fold_out = 8 * sink + 4 * abs(i(vcm))
let sink_error = abs(sink / isink - 1) * 100
let source_error = abs(source / isource - 1) * 100
let fold_error = abs(fold_in / fold_out - 1) * 100
let worst = sink_error
if source_error > worst
  let worst = source_error
end
if fold_error > worst
  let worst = fold_error
end
echo "errors in %: vbn sink $&sink_error, vbp source $&source_error, fold balance on vbcm $&fold_error"
echo "mirror_error_pct = $&worst"
.endc
.end
