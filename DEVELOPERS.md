# Working on jestile

## Checking a change as CI does

CI runs `.ci/run` in a fresh clone of main with an empty HOME. Before landing, do the same:

    git clone /path/to/main /tmp/ci-check && cd /tmp/ci-check
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" HOME="$(mktemp -d)" CI=true bash .ci/run

It must end with exit status 0. It installs the package and its test extra with pip, runs `make` (build and
`signoff run signoff/dac5.toml`) and `make test`, and prints `signoff/pending`.

## The lock

`signoff/dac5.limits.toml` is a copy of the locked specification and is never edited here. Our copy of
`signoff/pending` may drop or narrow the locked rows, and may add only rows whose reason starts with `tool:`.

## Where things go

| Folder | Contents |
|---|---|
| `jestile/` | the package: kit facts, configuration, layout, netlister, studies |
| `configs/` | one configuration a variant |
| `benches/` | ngspice decks |
| `schematics/` | xschem schematics, written by `python -m jestile.schematic` and never edited |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/cases/` | test inputs that we write |
| `tests/fixtures/` | files taken from elsewhere |
| `tests/faults/` | patches that plant a deliberate bug in a copy of the project |
| `lef/` | the committed LEF abstracts and the Magic script that writes them |
| `route/` | the OpenROAD script of the routed wrappers |
| `doc/` | the design review table and the study reports |

Ngspice runs use one thread and fixed seeds, and control loops are bounded by counts. Build output, GDS,
waveforms and extraction results are never committed.
