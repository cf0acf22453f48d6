echo "Reading extract file."
echo "Building flattened netlist."
kill -SEGV $$
