moscount noise
*------------------------------------------------------------------------------
* noise.sp  Reset and read noise from .noise and kT/C
*------------------------------------------------------------------------------
* The bench's own follower is the schematic leaf, because OUT floats in the
* idle pixel and its DC solution falls to VSS, which leaves the pixel's own
* follower off. An ideal source holds this follower's gate instead.
.include ../build/netlist/follower.spice
.include rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls -------------------------------------------------------------------
* Held at DC with no series resistor, so the control lines add no noise.
* RST_N starts low (reset) and is raised for the idle state.
VRST      RST_N       0          0
VEXP      EXP         0          0
VSEL      SEL         0          {vdd}
VTRIG     TRIG        0          0

*--- read path ------------------------------------------------------------------
VREAD     out_read    0          {vdd}
IBNREAD   VDD         ibn_read   10u
XREAD     out_read VDD col_read VDD VSS   follower
XREADLOAD col_read ibn_read VSS           colload
CREAD     col_read    VSS        2p

*--- noise input and temperature ---------------------------------------------------
* .noise needs an input source with an AC value; this one drives nothing.
VNOISE    noise_in    0          DC 0  AC 1
RNOISE    noise_in    0          1k
BTEMP     temp_c      0          V = temper

*--- MIM plates alone ------------------------------------------------------------------
XCREF     c_ref       0          cap_cmim w=23.7u l=23.7u
XCPREF    cp_ref      0          cap_cmim w=2.6u  l=1.73u
ICREF     0           c_ref      DC 0  AC 1
ICPREF    0           cp_ref     DC 0  AC 1
RCREF     c_ref       0          1e12
RCPREF    cp_ref      0          1e12

*--- single switches on an ideal capacitor -----------------------------------------------
* MNR and MPRST alone, fully on near their own bias. 1 pF keeps the
* devices' own capacitance out of the kT/C comparison.
VSWN      nsw_source  0          1.6
XSWN      nsw_drain VDD nsw_source VSS   sg13_hv_nmos w=1u l=0.6u ng=1 m=1
CSWN      nsw_drain   0          1p
XSWP      psw_drain VSS VDD VDD          sg13_hv_pmos w=0.3u l=1u ng=1 m=1
CSWP      psw_drain   0          1p

*--- one poly resistor at zero bias ----------------------------------------------------
XRPPD     rppd_node   0   VSS    rppd w=0.5u l=196u b=0 m=1
IRPPD     0           rppd_node  DC 0  AC 1

.control
set num_threads=1
set failed = 0

* Each noise run makes two plots, spectrum then totals, so the runs below
* fill noise1 to noise20 in order.

*--- reset state --------------------------------------------------------------------
op
let level = v(VDD)
set vdd_level = "$&level"
let level = v(temp_c)
set temp_c = "$&level"
let out_offset = abs(v(xdut.out) - v(VDD))
if out_offset > 0.05
  echo "noise: OUT is $&out_offset V off VDD in reset"
  set failed = 1
end

* The MIM model's 55 mohm series resistor leaves a white floor of about
* 30 pV/rtHz on every plate above the node's own pole, which grows without
* bound with the upper limit. Each upper limit sits two to three decades
* above the node's own pole to leave that floor out.
noise v(xdut.out) VNOISE dec 20 1 1e10

* COL in reset also carries MPRST's noise through the pixel's follower.
noise v(COL) VNOISE dec 20 1e3 1e10

*--- idle state -------------------------------------------------------------------------
alter VRST dc = $vdd_level
op
let crst_low = v(VDD) - v(xdut.crst)
let win_high = v(xdut.win)
let c_offset = abs(v(xdut.xcounter.c) - v(VC))
if crst_low > 0.1
  echo "noise: CRST is $&crst_low V below VDD when idle"
  set failed = 1
end
if win_high > 0.1
  echo "noise: WIN is at $&win_high V when idle"
  set failed = 1
end
if c_offset > 0.01
  echo "noise: c is $&c_offset V off VC when idle"
  set failed = 1
end

* c follows VC through MNR up to the GHz range, so the replica's noise on
* VC is run alone and taken off c's total in power.
noise v(xdut.xcounter.c) VNOISE dec 20 1 1e12
noise v(VC) VNOISE dec 20 1 1e12

*--- read noise --------------------------------------------------------------------------
noise v(col_read) VNOISE dec 20 1e3 1e10
noise v(col_read) VNOISE dec 20 1 1e10
* full scale, 256 counts of 3.6 mV below VDD
let level = $vdd_level - 0.92
set full_level = "$&level"
alter VREAD dc = $full_level
noise v(col_read) VNOISE dec 20 1e3 1e10

*--- switch and resistor checks -----------------------------------------------------------
noise v(nsw_drain) VNOISE dec 20 1 1e13
noise v(psw_drain) VNOISE dec 20 1 1e13
noise v(rppd_node) IRPPD lin 1 1e3 1e3

*--- capacitances and resistance from ac --------------------------------------------------
ac lin 1 1e3 1e3
let c_mim = imag(1 / v(c_ref)) / (2 * pi * 1e3)
let cp_mim = imag(1 / v(cp_ref)) / (2 * pi * 1e3)
let rppd_ohms = real(v(rppd_node))

*--- sanity ----------------------------------------------------------------------------
* A fully-on switch with negative thermal noise gives a low or nan total, so
* every spectrum must stay above zero and every total must be finite.
let out_reset = {noise2}.onoise_total
let col_reset = {noise4}.onoise_total
let c_total = {noise6}.onoise_total
let vc_line = {noise8}.onoise_total
let read = {noise10}.onoise_total
let read_1hz = {noise12}.onoise_total
let read_full = {noise14}.onoise_total
let nsw_noise = {noise16}.onoise_total
let psw_noise = {noise18}.onoise_total
let rppd_density = {noise19}.onoise_spectrum
foreach number 1 3 5 7 9 11 13 15 17
  let value = vecmin(noise{$number}.onoise_spectrum)
  if value > 0
  else
    echo "noise: spectrum of noise{$number} is not above zero"
    set failed = 1
  end
end
foreach name out_reset col_reset c_total vc_line read read_1hz read_full nsw_noise psw_noise rppd_density c_mim cp_mim rppd_ohms
  let value = {$name}
  if value > 0
    if value < 1e9
    else
      echo "noise: $name is not finite"
      set failed = 1
    end
  else
    echo "noise: $name is not above zero"
    set failed = 1
  end
end
if c_total > vc_line
else
  echo "noise: VC's noise is not below c's total"
  set failed = 1
end

*--- figures ------------------------------------------------------------------------------
* Charge left on c by its reset moves to OUT with each count. Both node
* capacitances come from kT over the .noise totals, so the charge noise
* sqrt(kT Cc) over Cout reduces to out_reset^2 / c_reset.
if $failed = 0
  let kt = 1.380649e-23 * ($temp_c + 273.15)
  let c_reset = sqrt(c_total^2 - vc_line^2)
  let count = out_reset^2 / c_reset
  let full_scale = count * sqrt(256)
  let reset_full = sqrt(out_reset^2 + full_scale^2)

  let out_reset_uv    = out_reset * 1e6
  let c_reset_uv      = c_reset * 1e6
  let c_total_uv      = c_total * 1e6
  let vc_uv           = vc_line * 1e6
  let count_uv        = count * 1e6
  let full_scale_uv   = full_scale * 1e6
  let reset_full_uv   = reset_full * 1e6
  let read_uv         = read * 1e6
  let read_1hz_uv     = read_1hz * 1e6
  let read_full_uv    = read_full * 1e6
  let col_reset_uv    = col_reset * 1e6
  let out_cap_ff      = kt / out_reset^2 * 1e15
  let c_cap_ff        = kt / c_reset^2 * 1e15
  let c_mim_ff        = c_mim * 1e15
  let cp_mim_ff       = cp_mim * 1e15
  let out_kt_uv       = sqrt(kt / c_mim) * 1e6
  let c_kt_uv         = sqrt(kt / cp_mim) * 1e6
  let count_kt_uv     = sqrt(kt * cp_mim) / c_mim * 1e6
  let nswitch_ratio   = nsw_noise^2 * 1e-12 / kt
  let pswitch_ratio   = psw_noise^2 * 1e-12 / kt
  let rppd_kohm       = rppd_ohms / 1e3
  let rppd_ratio      = rppd_density^2 / (4 * kt * rppd_ohms)

  echo "out_reset_uv = $&out_reset_uv"
  echo "c_reset_uv = $&c_reset_uv"
  echo "c_total_uv = $&c_total_uv"
  echo "vc_uv = $&vc_uv"
  echo "count_uv = $&count_uv"
  echo "full_scale_uv = $&full_scale_uv"
  echo "reset_full_uv = $&reset_full_uv"
  echo "read_uv = $&read_uv"
  echo "read_1hz_uv = $&read_1hz_uv"
  echo "read_full_uv = $&read_full_uv"
  echo "col_reset_uv = $&col_reset_uv"
  echo "out_cap_ff = $&out_cap_ff"
  echo "c_cap_ff = $&c_cap_ff"
  echo "c_mim_ff = $&c_mim_ff"
  echo "cp_mim_ff = $&cp_mim_ff"
  echo "out_kt_uv = $&out_kt_uv"
  echo "c_kt_uv = $&c_kt_uv"
  echo "count_kt_uv = $&count_kt_uv"
  echo "nswitch_ratio = $&nswitch_ratio"
  echo "pswitch_ratio = $&pswitch_ratio"
  echo "rppd_kohm = $&rppd_kohm"
  echo "rppd_ratio = $&rppd_ratio"
else
  echo "noise: a check failed, no figure printed"
end
.endc
.end
