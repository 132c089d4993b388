# Model testbench script shadowed the model package

A model testbench script named `benches/model.py` would sit in the folder that
Python puts first on the path of every testbench script there. A scratch copy
of that layout showed `import model` in `loop.py` loading the script instead of
the `model` package, so the loop and fractional testbenches would have lost
`model.lock` and `model.spur`. The script is named `benches/model_bench.py`,
and its bench is still `model` in the sign-off configuration.
