# Met3 too close to the MIM stubs

## Symptom
After the channel tracks were allowed to sink into the rows below them, KLayout and Magic found met2 spacing and via2 spacing errors just above the injector array (m2.2, via2.2), and later a met3 area error (m3.6, 0.22 um2) at the upper gate-node drop of the CL and CR quad.

## Cause
The met3 risers of the injector array start 1.54 um above the top capm, where bit 1 climbs out of its plate gap on met2 and changes to met3, and where both top plates drop from met4. The first channel took its lowest track from the floor of the vias landing on it, which was 0.3 um above the stubs, so the bit 1 met2 riser and its via2 sat 0.02 um from that track and 0.1 um from its via2. At the quad, the first track of the top channel could land exactly at the top of the drop, which left the via3 pad and the short riser above it with less than 0.24 um2 of met3.

## Fix
Tracks fed by the array risers start at least 0.45 um above the stubs, and tracks fed by the quad's upper drops at least 0.2 um above them. Unrelated met3 is kept 1.34 um from every capm (Magic's rule for cap_mim_m3_1, the stricter one), so trunks that pass the quad stay outside its footprint widened by that distance.

## Runs
`signoff run signoff/core.toml --only drc,lvs,pex` on the layouts drawn between commits f9846eb and 3b2266e, first failing as above and then passing.
