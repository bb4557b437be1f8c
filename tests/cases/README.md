Parameter files that a run of the model bench generated are kept here as the logic bench's inputs at
the slow and fast corners. Each is the bench's own params.json, copied unchanged.

| File | Generator | Run |
|---|---|---|
| model_bench_params_ss.json | benches/model.py (block characterisation) | `signoff sim signoff/bayfrac.toml model --corner ss --out build/signoff/sim-model-ss -j 1` at commit 7992c6c, schematic, 1409 s of CPU |
| model_bench_params_ff.json | benches/model.py (block characterisation) | `signoff sim signoff/bayfrac.toml model --corner ff --out build/signoff/sim-model-ff -j 1` at commit 4e40a22, schematic, 2396 s of CPU |
