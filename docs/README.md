# docs

- failures.md: each design failure met, with its cause and fix, and the
  recorded attempts at a missed figure.
- review.md: the design review's findings (R1 to R10) and the second
  reading's cases, each with the test or run that covers it and its result.
- choke.md: the condition on the choke's winding capacitance, from
  `make choke`.
