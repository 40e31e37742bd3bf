#!/bin/sh
# Outputs of ldo_ctrl that are not driven straight from a flop, after a generic synthesis
root=$(pwd)
out=${SIGNOFF_DIR:-$(mktemp -d)}
cd "$out" || exit 1
rm -f outputs.txt flops.txt others.txt

# splitnets gives every output bit its own wire, so each bit has one driver to look at
yosys -q -l ctrl_outputs.log -p "read_slang $root/rtl/ldo_ctrl.sv; synth -top ldo_ctrl; opt_clean -purge;
    splitnets -ports; tee -q -o outputs.txt select -list o:*;
    tee -q -o flops.txt select -list o:* %ci1 c:* %i t:\$_DFF* %i;
    tee -q -o others.txt select -list o:* %ci1 c:* %i t:\$_DFF* %d" || exit 1
for list in outputs.txt flops.txt others.txt; do
    [ -f "$list" ] || { echo "yosys wrote no $list" >&2; exit 1; }
done

outputs=$(grep -c . outputs.txt)
flops=$(grep -c . flops.txt)
others=$(grep -c . others.txt)
[ "$outputs" -gt 0 ] || { echo "no output ports found" >&2; exit 1; }

# an output bit without a flop of its own counts, and so does any other cell driving one
missing=$((outputs - flops))
[ "$missing" -lt 0 ] && missing=0
echo "output_bits = $outputs"
echo "outputs_not_from_flops = $((missing + others))"
