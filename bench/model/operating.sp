* kahconveyamp model: operating point and its node voltages
* ----------------------------------------------------------------------------
* operating.sp  operating point, offset, supply current and nodeset
* ----------------------------------------------------------------------------

.include analog.sp

.control
set num_threads=1
op
let offset = v(outp) - v(outn)
let supply = -i(vdd)
echo "block: output_offset_v = $&offset"
echo "block: supply_current_a = $&supply"
wrnodev nodes.txt
.endc

.end
