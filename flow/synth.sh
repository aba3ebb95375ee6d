#!/usr/bin/env bash
# Synthesise sar_ctrl and write it as kit cells
set -euo pipefail

cd "$(dirname "$0")/.."

YOSYS=${YOSYS:-yosys}
PYTHON=${PYTHON:-python3}
PDK=${PDK:-sky130A}
PORTS="clk rst_n start above trk trk_b ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0 \
gnd8 gnd7 gnd6 gnd5 gnd4 gnd3 gnd2 gnd1 gnd0 tp_on tp_on_b cmp_clk \
data7 data6 data5 data4 data3 data2 data1 data0 done vdd vss"

fail() {
    echo "synth: $*" >&2
    exit 1
}

# Check the tools and files
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
cells=$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
kit_spice=$cells/spice/sky130_fd_sc_hd.spice

for tool in "$YOSYS" "$PYTHON"; do
    command -v "$tool" > /dev/null || fail "missing tool $tool"
done
for file in "$liberty" "$kit_spice" rtl/sar_ctrl.sv flow/synth.ys whisar/kit_netlist.py; do
    [[ -f $file ]] || fail "missing file $file"
done

# Run Yosys
# abc hangs where TMPDIR is long, so it is set to /tmp.
mkdir -p build/synth build/spice
ln -sf "$liberty" build/synth/cells.lib
echo "synth: yosys on rtl/sar_ctrl.sv, log in build/synth/yosys.log"
TMPDIR=/tmp "$YOSYS" -q -l build/synth/yosys.log -s flow/synth.ys \
    || fail "yosys failed, see build/synth/yosys.log"

# Write the SPICE netlist
echo "synth: kit_netlist to build/spice/sar_ctrl.spice"
"$PYTHON" -m whisar.kit_netlist build/synth/sar_ctrl.json --kit "$kit_spice" \
    --output build/spice/sar_ctrl.spice

# Check the port order
header=$(grep -m1 '^\.subckt sar_ctrl ' build/spice/sar_ctrl.spice || true)
if [[ $header != ".subckt sar_ctrl $PORTS" ]]; then
    rm -f build/spice/sar_ctrl.spice
    fail "port order of .subckt sar_ctrl differs from the converter's"
fi
echo "synth: done"
