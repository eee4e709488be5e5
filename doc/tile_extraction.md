# Shield capacitance of the extracted tile

`make extraction-tile` (`benches/checks/tile.tcl`) extracted the integrator tile with `signoff extract`
and compared the capacitance from each output to vss with the shield's hand figure, at commit 87508ce with changes to Makefile, bin/ortho-sizer, lib/cf_layout.tcl, lib/integrator.tcl, lib/pkgIndex.tcl, lib/sizer.tcl, signoff/integrator.toml, spec/integrator.tcl, tests/cases/spec_research.tcl, tests/cases/spec_sweep.tcl not yet committed.
This file is written by that script; it is not edited by hand.

The hand figure is the overlap of the output's bottom plates (Metal5) with the shield's stripes at
68 aF/um2 (Metal4 to Metal5, SG13G2 Process Specification, section 2.17, typical), and the plates'
edges over a stripe at 49.5 aF/um, which the specification does not list and the kit's Magic extraction
rules give. The extraction also holds the outputs' tracks and lines to vss, so the ratio sits a little
above 1. The stripe that covers least of an output holds 3.0 % of the overlap of out_n, so a stripe missing or
left off vss moves its output past the 4 % limit; a factor of 2 in either figure does too.

```
output    overlap um2  plate edge um  stripe edge um   hand fF  extracted fF   ratio  verdict
out_n          5953.5          627.1           439.0     454.3         471.5  1.0377  within 5%
out_p          5952.4          627.1           441.1     454.3         466.1  1.0259  within 5%
```

Every output lies within the limit.
