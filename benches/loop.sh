#!/usr/bin/env bash
# Closed loop on transistors with the co-simulated logic, N = 10 at 1.0 GHz.
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
cosim=$root/build/cosim/merilo_cosim.so
loopmeas=$root/build/bin/loopmeas
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

for file in "$cosim" "$loopmeas" "$cells" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"; do
  [ -f "$file" ] || { echo "loop: missing $file" >&2; exit 1; }
done

n=10
target_ghz=1.0
cycles=${LOOP_CYCLES:-160}
reset_ns=20
stop_ns=$((reset_ns + 10 * cycles + 5))
ref_delay_ns=${LOOP_REF_DELAY_NS:-3.02}   # first reference edge, sets the starting phase error

cd "$run"
# Same start-up settings as signoff's own decks: the kit's models need them.
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set ngbehavior=hsa' > .spiceinit
awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' "$cells" > stdcells.spice
grep -q '^\.ends' stdcells.spice || { echo "loop: buf_2 not found in the kit" >&2; exit 1; }

# PRESET CODES
# Stands in for the band and DAC search, which the logic does not do yet: the
# free-running ring is searched at this corner for the slow-side code nearest
# N times the reference. Periods are taken after 45 ns, once the virtual
# ground has settled.
levels() {  # value bits -> one "level" a bit, LSB first
  local value=$1 bits=$2 k
  for ((k = 0; k < bits; k++)); do
    echo $(( (value >> k) & 1 ))
  done
}

ring_ghz() {  # band code -> free-running frequency in GHz
  local band=$1 code=$2 k level
  {
    echo "merilo preset point"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "vdd vdd 0 $vdd"
    echo "vddr vddr 0 $vdd"
    echo "vpulse pulse 0 0"
    echo "xring pulse b0 b1 b2 itune q0 q1 q2 vddr vdd 0 ring_osc"
    echo "xdac d0 d1 d2 d3 d4 d5 d6 d7 itune vdd 0 tune_dac"
    echo "cq0 q0 0 5f"
    k=0; for level in $(levels $((7 - band)) 3); do echo "vb$k b$k 0 $(awk "BEGIN{print $level * $vdd}")"; k=$((k + 1)); done
    k=0; for level in $(levels "$code" 8); do echo "vd$k d$k 0 $(awk "BEGIN{print $level * $vdd}")"; k=$((k + 1)); done
    echo ".control"
    echo "set num_threads=1"
    echo "option method=trap"
    echo "tran 5p 80n 0 5p"
    echo "meas tran t1 when v(q0)=$(awk "BEGIN{print $vdd / 2}") rise=1 td=45n"
    echo "meas tran t2 when v(q0)=$(awk "BEGIN{print $vdd / 2}") rise=21 td=45n"
    echo "let f_ghz = 20 / (t2 - t1) / 1e9"
    echo "echo \"f_ghz = \$&f_ghz\""
    echo ".endc"
    echo ".end"
  } > preset.sp
  ngspice -b preset.sp > preset.log 2>&1 || { echo "loop: preset run failed" >&2; cat preset.log >&2; exit 1; }
  awk '/^f_ghz = / {print $3; found = 1} END {exit !found}' preset.log \
    || { echo "loop: preset run gave no frequency" >&2; exit 1; }
}

below() { awk "BEGIN{exit !($1 <= $2)}"; }

# Of the bands that hold the target, keep the one with the target nearest its
# mid-code, as the band search does; the bottom band end would pin the integrator.
band=-1
best=1e9
for candidate in 7 6 5 4 3 2 1 0; do
  slow=$(ring_ghz "$candidate" 0)
  fast=$(ring_ghz "$candidate" 255)
  echo "loop: band $candidate spans $slow to $fast GHz"
  if below "$slow" "$target_ghz" && ! below "$fast" "$target_ghz"; then
    distance=$(awk "BEGIN{d = log($target_ghz) - (log($slow) + log($fast)) / 2; print (d < 0 ? -d : d)}")
    if below "$distance" "$best"; then
      band=$candidate
      best=$distance
    fi
  fi
done
[ "$band" -ge 0 ] || { echo "loop: no band reaches $target_ghz GHz" >&2; exit 1; }

low=0 high=255
while [ $((high - low)) -gt 1 ]; do
  middle=$(((low + high) / 2))
  frequency=$(ring_ghz "$band" "$middle")
  if below "$frequency" "$target_ghz"; then low=$middle; else high=$middle; fi
done
code=$low
echo "preset_band = $band"
echo "preset_code = $code"

# LOOP DECK
bit() { [ $(( ($1 >> $2) & 1 )) -eq 1 ] && echo d_hi || echo d_lo; }
register_bits() {  # n, warm, band preset, DAC preset, override enable, override, MSB first
  local k
  for k in 2 1 0; do bit $((n - 8)) $k; done
  echo d_hi
  for k in 2 1 0; do bit "$band" $k; done
  for k in 7 6 5 4 3 2 1 0; do bit "$code" $k; done
  echo d_lo d_lo d_lo d_lo
}

cat > loop.sp <<DECK
merilo closed loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $run/stdcells.spice
.include $root/spice/merilo.spice

* SUPPLIES AND REFERENCE
vvdd vdd 0 $vdd
vvddr vddr 0 $vdd
vref ref_src 0 pulse(0 $vdd ${ref_delay_ns}n 100p 100p 4.9n 10n)
rref ref_src ref_in 100
vrst rst_n 0 pwl(0 0 ${reset_ns}n 0 $((reset_ns)).05n $vdd)
vhi hi 0 $vdd
vlo lo 0 0

* IP AND SPINE
xdut ref_in clk_out refclk divclk late
+ inj_en_in b0_in b1_in b2_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in n0_in n1_in n2_in
+ vdd vddr 0 merilo
cspine clk_out 0 0.5p

* LOGIC
aadc [rst_n refclk divclk late hi lo] [d_rst_n d_refclk d_divclk d_late d_hi d_lo] adc
.model adc adc_bridge in_low=$(awk "BEGIN{print $vdd / 2}") in_high=$(awk "BEGIN{print $vdd / 2}") rise_delay=2p fall_delay=2p
alogic [d_rst_n d_refclk d_divclk d_late $(register_bits | tr '\n' ' ')]
+ [d_inj_en d_b2 d_b1 d_b0 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_n2 d_n1 d_n0 d_locked d_lol d_lor d_fail d_band2 d_band1 d_band0
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic
.model logic d_cosim simulation="$cosim" delay=5p
adac [d_inj_en d_b2 d_b1 d_b0 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+     d_n2 d_n1 d_n0 d_locked d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    [inj_en_in b2_in b1_in b0_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in
+     n2_in n1_in n0_in locked code7 code6 code5 code4 code3 code2 code1 code0] dac
.model dac dac_bridge out_low=0 out_high=$vdd out_undef=$(awk "BEGIN{print $vdd / 2}") input_load=1e-15 t_rise=50p t_fall=50p

.save v(ref_src) v(clk_out) v(locked) v(inj_en_in) i(vvdd) i(vvddr)
.save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set num_threads=1
set filetype=binary
option method=trap
tran 5p ${stop_ns}n 0 5p
write loop.raw v(ref_src) v(clk_out) v(locked) v(inj_en_in) i(vvdd) i(vvddr) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
DECK

# RUN
TIMEFORMAT=%U
if ! cpu_s=$( { time ngspice -b loop.sp > loop.log 2>&1; } 2>&1 ); then
  echo "loop: ngspice failed" >&2
  tail -30 loop.log >&2
  exit 1
fi
if grep -q '^Error' loop.log; then
  echo "loop: ngspice reported an error" >&2
  grep '^Error' loop.log >&2
  exit 1
fi
echo "loop_cpu_min = $(awk "BEGIN{printf \"%.1f\", $cpu_s / 60}")"

"$loopmeas" loop.raw n=$n vdd="$vdd" ref="v(ref_src)" out="v(clk_out)" lock="v(locked)" inj="v(inj_en_in)" \
  supply="$vdd:i(vvdd)" supply="$vdd:i(vvddr)"
