# signoff

- ankra.toml: the sign-off configuration of the amplifier (kind models). It
  includes ankra.limits.toml, takes both leaf cells from their layouts
  (build/gds) as extracted and joined back into their drawn instances
  (build/merged, `make layout`), and holds the benches, the project's own
  rows and the planted circuit fault.
- ankra_cell.toml, ankra_bias.toml: each drawn cell alone (kind analog):
  drc, lvs, pex and one row at the lock's five corners; ankra_cell.toml
  also holds the planted layout fault.
- ankra.limits.toml: an equal copy of the locked limits (`signoff lock`
  compares them). Never edited here.
- pending: what is not met or not built yet, a row each with its reason;
  signoff prints these items as open. Only SIGNOFF PASS is signed off.

Run from the project's root: `signoff run signoff/ankra.toml` (what
`make test` does for every configuration here), or one bench at one corner
while designing: `signoff sim signoff/ankra.toml tran --corner tt`.
