# Model bench without the project's Python

## Failure

`signoff sim signoff/arubang.toml model --corner typ` stopped at once with "ModuleNotFoundError: No module named 'scipy'", and every model row was reported as not measured (folder `build/sim/model-before-typ`, commit ffae81b).

## Cause

The bench is a command bench that runs `python3 -m benches.blocks` from PATH. The shell that started it did not have `build/venv/bin` on PATH, so the machine's own Python ran the bench without the packages of `requirements.txt`.

## Fix

Put the project's environment first on PATH before you call `signoff sim` or `signoff run` by hand, as `.ci/run` and the Makefile do:

```
export PATH="$PWD/build/venv/bin:$PATH"
```

The same run then went through.
