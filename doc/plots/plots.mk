# plots.mk: the datasheet's curves (doc/plots/*.png), included by the top Makefile. Hand-written.
# A row that a run misses (a pending one) does not stop the plots; a run that does not finish does.
#   make plots   runs the benches that the curves come from at the typical corner (build/plots: loop
#                gain, follow, model, psrr and wake), the
#                model's long THD record (make thd-long), and doc/plots/make_plots.py, which writes the
#                PNGs. matplotlib, which the script imports, goes into a virtual environment here.
PLOTS_VENV := build/venv-plots
PLOTS_PY   := $(PLOTS_VENV)/bin/python

.PHONY: plots

$(PLOTS_PY):
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib numpy

plots: $(PLOTS_PY) $(NETLISTS) $(COSIM) layout thd-long
	@mkdir -p build/plots
	signoff sim signoff/meiba.toml loopgain --corner tt --samples 0 --out build/plots/loopgain >build/plots/loopgain.txt 2>&1 || true; \
	  grep -q "^Not a sign-off" build/plots/loopgain.txt || { tail -n 20 build/plots/loopgain.txt; echo "plots: the run of build/plots/loopgain.txt did not finish"; exit 1; }
	signoff sim signoff/meiba.toml follow --corner tt --samples 0 --out build/plots/follow >build/plots/follow.txt 2>&1 || true; \
	  grep -q "^Not a sign-off" build/plots/follow.txt || { tail -n 20 build/plots/follow.txt; echo "plots: the run of build/plots/follow.txt did not finish"; exit 1; }
	signoff sim signoff/meiba.toml model --corner tt --samples 0 --out build/plots/model >build/plots/model.txt 2>&1 || true; \
	  grep -q "^Not a sign-off" build/plots/model.txt || { tail -n 20 build/plots/model.txt; echo "plots: the run of build/plots/model.txt did not finish"; exit 1; }
	signoff sim signoff/meiba.toml psrr --corner tt --samples 0 --out build/plots/psrr >build/plots/psrr.txt 2>&1 || true; \
	  grep -q "^Not a sign-off" build/plots/psrr.txt || { tail -n 20 build/plots/psrr.txt; echo "plots: the run of build/plots/psrr.txt did not finish"; exit 1; }
	signoff sim signoff/meiba.toml wake --corner tt --samples 0 --out build/plots/wake >build/plots/wake.txt 2>&1 || true; \
	  grep -q "^Not a sign-off" build/plots/wake.txt || { tail -n 20 build/plots/wake.txt; echo "plots: the run of build/plots/wake.txt did not finish"; exit 1; }
	$(PLOTS_PY) doc/plots/make_plots.py build/plots doc/plots "make plots on $$(git rev-parse --short HEAD)"
