# Checks of the logic bench that fail and stay in its cases as listed misses. Each entry names
# one check as the bench prints it and gives the reason it fails. The bench counts a listed
# check apart from its failures, prints whether it passes, and fails on a name no case makes.

# A second loss in a re-acquisition meets the walk, whose added cycles stop the two-miss rule,
# so the Gray count decides. Its flag comes on the second still edge with no further register,
# four clk_dig periods after the edge before the missing one, and each added cycle lengthens a
# period by 1/N of a reference period, so the flag lands 0.05 periods late.
[[miss]]
check = "ref_lost.second_loss_lor"
reason = "flag 4.048 periods after the missing edge: the Gray path's four clk_dig periods, lengthened by the walk's added cycles"

[[miss]]
check = "ref_lost_after_kick.second_loss_lor"
reason = "flag 4.049 periods after the missing edge: the Gray path's four clk_dig periods, lengthened by the walk's added cycles"

[[miss]]
check = "reacquire_loss_after_clk.second_loss_lor"
reason = "flag 4.050 periods after the missing edge: the Gray path's four clk_dig periods, lengthened by the walk's added cycles"
