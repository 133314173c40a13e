# lna_output: Cfo's top plate left open by a stub drawn from the cell's outline

Seen: the first drawn cut failed LVS ('port i_out lacks 1 cap_mim_m3_1 top plate; unmatched nets
of the layout: ... (1 cap_mim_m3_1 top plate)') and DRC at the same place, above Cfo: KLayout 1 of
'm4.5ab : min. 3um.m4 spacing m4 : 0.4um', Magic 1 of met4.5b and 7 of 'Metal4 spacing < 0.3um
(met4.2)'.

Cause: the i_out line reached Cfo through the idiom `top_stub`, which starts its metal4 stub
0.3 um inside the top of the MIM cell's outline. In a single 30 um unit (the kit's cell with
nx 1, ny 1) the plate ends 0.4 um inside the outline, so the stub stopped 0.1 um short of the
plate: the plate was a net of its own, and the gap between stub and plate broke the spacing of
wide metal4.

Fix: the stub starts on the plate itself (the column's plates, G(cfo,plates), as lna_core.tcl
does for Cc's 28 um unit). LVS then matched (6 devices, 5 ports) and DRC passed.

Run: `make build/layout/lna_output/lna_output.gds`, then `signoff run signoff/lna_output.toml
--only drc,lvs -j 2 --out build/signoff-lna_output-drclvs`.
