moscount loadcurrent
*------------------------------------------------------------------------------
* loadcurrent.sp  Column load current over the column's range
*------------------------------------------------------------------------------

VSUPPLY   VDD         0          {vdd}
VGROUND   VSS         0          0
IBN       VDD         IBN        10u
XDUT      COL IBN VSS            colload
VCOL      COL         0          1.0
VHIGH     col_high    0          {vdd - 1}

.control
set num_threads=1

*--- sweep over the readout range ----------------------------------------------------
* COL spans about 0.5 V (OUT at the bottom of 256 counts at 3.0 V) to
* VDD - 1 V (a reset pixel); the control block reads the top from a source.
op
let top = v(col_high)
dc VCOL 0.5 $&top 10m
let sink = -i(VCOL)
let error_pct = 100 * vecmax(abs(sink / 10u - 1))
let sink_min_ua = vecmin(sink) * 1e6
let sink_max_ua = vecmax(sink) * 1e6
echo "sink_min_ua = $&sink_min_ua"
echo "sink_max_ua = $&sink_max_ua"
echo "error_pct = $&error_pct"
.endc
.end
