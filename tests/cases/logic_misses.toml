# Checks of the logic bench that fail and stay in its cases as listed misses. Each entry names
# one check as the bench prints it and gives the reason it fails. The bench counts a listed
# check apart from its failures, prints whether it passes, and fails on a name no case makes.

[[miss]]
check = "reacquire_loss_in_walk.second_loss_lor"
reason = """The reference stops 0.05 ns after a clk_dig rise at which a walk add of the run reached the divider. The add stretches the next clk_dig period by 1/N of a period, and the Gray path, which flags about 3.99 periods after such a missing edge, flags at 4.05. The logic cannot drop that add, since the reference edge was still due when it was made. A fix needs the reference monitor to know which clk_dig periods were stretched, so that one still count over a stretched period raises the flag."""
