# signoff

- ankra.toml: the sign-off configuration (kind models): it includes
  ankra.limits.toml, lists the leaf cells ankra_cell and ankra_bias from
  their xschem netlists, the benches, the project's own rows and the
  planted fault.
- ankra.limits.toml: an equal copy of the locked limits (`signoff lock`
  compares them). Never edited here.
- pending: what is not met or not built yet, a row each with its reason;
  signoff prints these items as open. Only SIGNOFF PASS is signed off.

Run from the project's root: `signoff run signoff/ankra.toml` (what
`make test` does), or one bench at one corner while designing:
`signoff sim signoff/ankra.toml tran --corner tt`.
