* The smaller drain-source voltage of the two preamp stages' input pairs, with the inputs balanced.
* Takes vds_first and vds_second; tests/cases/comparator_headroom_known.sp checks the pick.
let preamp_vds_min = vds_first
if vds_second < vds_first
  let preamp_vds_min = vds_second
end
echo "preamp_vds_first_v = $&vds_first"
echo "preamp_vds_second_v = $&vds_second"
echo "preamp_vds_min_v = $&preamp_vds_min"
