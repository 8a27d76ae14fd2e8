* FIXED CODES
* The DCO fit at the loop deck's own step and loads: the logic is replaced by its preset codes.
$fixed_sources
