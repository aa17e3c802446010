#!/bin/sh
set -e
mkdir -p build/layout
rm -f build/layout/sampling_core_magic.gds build/layout/sampling_core.gds
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
    layout/sampling_core.tcl > build/layout/magic.log 2>&1
"${PYTHON_EXE:-python3}" layout/finish_gds.py build/layout/sampling_core_magic.gds build/layout/sampling_core.gds

# signoff has no device kind for the kit's isolbox, so its lines are left out of
# the view that LVS and extraction read; the wells themselves are drawn.
for block in clock_buffer retimer trim_bias delay_trim boot_switch sampling_core; do
    grep -v -i -e '^\.include' -e 'isolbox' circuit/$block.sp
done > build/layout/sampling_core_lvs.sp

# the schematic of the wells view, the same blocks with their isolbox lines under the view's name
for block in clock_buffer retimer trim_bias delay_trim boot_switch sampling_core; do
    grep -v -i '^\.include' circuit/$block.sp
done | sed -e 's/^\.subckt sampling_core /.subckt sampling_core_wells /' \
    -e 's/^\.ends sampling_core$/.ends sampling_core_wells/' > build/layout/sampling_core_wells_schematic.sp
