# Measured sigma figures of signed-off sub-blocks, read by oratrim::budget (bin/oratrim size CHIP)
# in the spec loader's safe child interpreter: chip -> line -> {value_mV what run}. A figure here
# replaces the tool's prediction of that line of architecture table 2.6; value_mV is the figure
# where it was measured (core: sigma of Delta V_EB; la, a12, a3: input-referred offset sigma),
# and the tool refers it to V_det at the chip's gain. Lines: core mirror la a12 a3 r23 gain_r.
# Add a line only for a figure of a signed-off run of the cells that the build draws today.
dict create \
    chip_a [dict create \
        core [list 0.067 \
            "sigma of core.dvbe25_mV (Delta V_EB at 25 C, tt), 40 fixed-seed mismatch samples, row core_dvbe_sigma of tsense_a" \
            "make check on commit fec4a66, 2026-12-24 (review table, Project-own rows)"]] \
    chip_b [dict create \
        core [list 0.079 \
            "sigma of core.dvbe25_mV (Delta V_EB at 25 C, tt), 40 fixed-seed mismatch samples, row core_dvbe_sigma of tsense_b" \
            "make check on commit fec4a66, 2026-12-24 (review table, Project-own rows)"]]
