# REAL-NUMBER MODEL
MODEL_BIN := build/model/clearshuffle_model

.PHONY: model
model: $(MODEL_BIN)

$(MODEL_BIN): model/clearshuffle_sar_model.sv model/driver.cpp $(RTL)
	@rm -rf build/model/obj && mkdir -p build/model
	verilator -Wall --cc --exe --build --build-jobs 1 -O3 -CFLAGS -O3 \
	  --top-module clearshuffle_sar_model -Mdir build/model/obj -o ../clearshuffle_model \
	  model/clearshuffle_sar_model.sv $(RTL) model/driver.cpp > build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }
	@test -x $@
