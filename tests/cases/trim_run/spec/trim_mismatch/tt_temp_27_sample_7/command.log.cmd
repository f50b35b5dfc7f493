cd . && bash -e -o pipefail -c 'python3 benches/trim_procedure.py'
