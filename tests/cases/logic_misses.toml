# Checks of the logic bench that fail and stay in its cases as listed misses. Each entry names
# one check as the bench prints it and gives the reason it fails. The bench counts a listed
# check apart from its failures, prints whether it passes, and fails on a name no case makes.
