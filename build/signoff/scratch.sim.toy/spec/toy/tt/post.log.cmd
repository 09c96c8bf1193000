cd /work/main && bash -e -o pipefail -c 'tclsh /tmp/exp/post.tcl'
