# platform.mk : fill cells of the block tests
export FILL_CELLS = test_fill
