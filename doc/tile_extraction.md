# Shield capacitance of the extracted tile

`make extraction-tile` (`benches/checks/tile.tcl`) extracted the integrator tile with `signoff extract`
and compared the capacitance from each output to vss with the shield's hand figure, at commit 1419d6a.
This file is written by that script; it is not edited by hand.

The hand figure is the overlap of the output's bottom plates (Metal5) with the shield's stripes at
68 aF/um2 (Metal4 to Metal5, SG13G2 Process Specification, section 2.17, typical), with the plates' edges
over a stripe at 49.5 aF/um and the stripes' edges under a plate at 42.0 aF/um. The specification lists no
fringe, so those two come from the kit's Magic extraction rules. The extraction also holds the outputs'
tracks and lines to vss, so the ratio sits a little above 1, and the limit is 5 %: a factor of 2 in either
figure fails it by far. The stripe that covers least of an output holds 3.0 % of the overlap of out_n,
which this limit would not see; the layout rule check fails a tile whose stripes cover under 97 % of the
array or any stripe without its Via3 (`rules-tile-*` in `tests/check_rules.test`).

```
output    overlap um2  plate edge um  stripe edge um   hand fF  extracted fF   ratio  verdict
out_n          5953.5          627.1           439.0     454.3         471.5  1.0377  within 5%
out_p          5952.4          627.1           441.1     454.3         466.1  1.0259  within 5%
```

Every output lies within the limit.
