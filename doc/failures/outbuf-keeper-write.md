# Keepers that the gate latch and the first flop's slave could not write

## Symptom

With a 1-fin lvt keeper of 60 nm on the gate latch's storage node `qb`, the latch never closed the gate at ss with doubled wire loads: `qb` rose only to 0.13 V while `ck` was low, and the output ran on after `en` fell. In the first flop, the slave's 1-fin lvt keeper of 40 nm pulled the master's output `mb` from 0.70 V to 0.47 V through the slave's transmission gate at tt, and the slave node stopped at 0.24 V.

## Cause

In this kit a longer channel weakens a device far less than it would in a planar process. A 1-fin lvt nmos at 150 nm still carries a third of the 20 nm current (10 uA against 30 uA at ss), while its gate load grows with its length. The latch's pull-up is two 1-fin pmos in series and the slave was written through a 1-fin gate from a series pmos pair, so both writes were near a one-to-one ratio.

## Fix

Every keeper in the gate is a 1-fin sram device of 60 nm, the weakest device at a short length, and the writers were made stronger: the latch's clocked pull-up has 2 fins, and the first flop's NOR has 4-fin pmos. In the gate as built, `gate` changes 82 to 86 ps before `ck` rises at ss with doubled wire loads. A 150 nm lvt keeper also wrote, but in a run with the earlier second flop its gate load on `gate` cost 5 ps of margin against the sram keeper.
