# tran with every tolerance at half of its CI setting, for the convergence record (dyn_c moves
# at most 0.02 C). Not a sign-off configuration: `make tran_convergence` writes the deck into
# build/conv from benches/tran.sp and runs it here once, outside CI.
include = "signoff/abotemp.toml"

[[bench]]
name = "tran_half"
deck = "build/conv/tran_half.sp"
minutes = 120
as_printed = ["ripple_c", "dyn_c", "dyn_signed_c", "rdy_err_c"]
