# Generated file, do not edit: written by `tclsh benches/probes/offset_redesign/area.tcl -write`
# from the schematics of the op-amp offset study (benches/probes/offset_redesign, attempt 4 of the
# repair of step 3). Areas in um2 of one op-amp of each role sized to meet its offset line on
# schematics, estimated from its drawn leaves (or, while they are not drawn, from its devices)
# with the Miller units over the rows (area.tcl's header says how); read
# by oratrim::budget for the roles whose drawn cells miss their lines: chip -> role ->
# {area_um2 what run}.
dict create \
    chip_a [dict create \
        la  [list 6493 "estimate of one op-amp meeting its offset line on schematics, from its drawn leaves' abutment boxes, Miller units over the rows" "benches/probes/offset_redesign/area.tcl on the study's la/chip_a schematics"] \
        a12 [list 5135 "estimate of one op-amp meeting its offset line on schematics, from its drawn leaves' abutment boxes, Miller units over the rows" "benches/probes/offset_redesign/area.tcl on the study's a12/chip_a schematics"] \
        a3  [list 17786 "estimate of one op-amp meeting its offset line on schematics, from its drawn leaves' abutment boxes, Miller units over the rows" "benches/probes/offset_redesign/area.tcl on the study's a3/chip_a schematics"]] \
    chip_b [dict create \
        la  [list 6493 "estimate of one op-amp meeting its offset line on schematics, from its drawn leaves' abutment boxes, Miller units over the rows" "benches/probes/offset_redesign/area.tcl on the study's la/chip_b schematics"] \
        a12 [list 10621 "estimate of one op-amp meeting its offset line on schematics, from its drawn leaves' abutment boxes, Miller units over the rows" "benches/probes/offset_redesign/area.tcl on the study's a12/chip_b schematics"] \
        a3  [list 17786 "estimate of one op-amp meeting its offset line on schematics, from its drawn leaves' abutment boxes, Miller units over the rows" "benches/probes/offset_redesign/area.tcl on the study's a3/chip_b schematics"]]
