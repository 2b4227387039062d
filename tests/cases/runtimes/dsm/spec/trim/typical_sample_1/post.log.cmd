cd /work && bash -e -o pipefail -c 'python3 -m measure.trim trim.txt'
