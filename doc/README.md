# doc

- failures.md: each design failure met, with its cause and fix, and the
  recorded attempts at a missed figure.
- design_review.rst: the design review's findings, each with its failing
  case, severity, fix and the test or run that covers it, with its result.
- choke.md: the bound on the choke's winding capacitance, from `make choke`.
- crossings.md: the crossing runs of the specification's ranges, from
  `make crossings`.
- plots/: the curves and layout pictures, each with its generator.
