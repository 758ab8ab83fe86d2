# Site rule that loads a template without the module the template imports
build/site.lef: templates/hs333.py icor/template.py
	python -m icor.template site-lef templates/hs333.py -o $@
