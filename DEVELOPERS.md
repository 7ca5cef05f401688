# Working on doorstep

## The locked specification

The specification lives in the project's lock and is copied into signoff/ unchanged. Refresh the copy from the project's root with

    rsync -rl --exclude pending ../shared/lock/ .

and never edit the copies. `signoff run` compares them with the lock (the `lock` check), so CI needs no path outside the repository.

## Open items

signoff/pending lists every row, cell and planted fault that is not built or not met yet, each with a plain reason. Rows keyed `vga:CHECK:ITEM` are judged by signoff. Rows keyed `plan:...` are the project's own list of parts not yet built (cells, benches and planted faults), because signoff accepts a `vga:` row only for one of its own checks. Remove a row as soon as nothing fails under it.

## Tests

`make test` runs pytest. Test inputs written by the project are in tests/cases, files taken from elsewhere in tests/fixtures and planted faults (patches that a test applies to a copy) in tests/faults. A test that needs Magic or a signoff run is marked `magic`. A test that runs ngspice is marked `ngspice`, and it fails rather than skips where ngspice is missing. The made-up kit trees of tests/cases/kit stand in for $PDK_ROOT in the junction reader's tests.

## Runs

Give each ngspice run one thread and a fixed seed, and keep at most two runs at a time on a 2-core machine. Each run spends 12 to 16 s reading the kit's models, so the number of runs sets the CI time. `doorstep size` runs one ngspice process for each corner of `[currents]`, as many at a time as the machine has cores and at most three.
