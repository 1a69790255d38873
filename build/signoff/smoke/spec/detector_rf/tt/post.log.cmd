cd /work/main && bash -e -o pipefail -c 'python3 scripts/detector_rf_post.py'
