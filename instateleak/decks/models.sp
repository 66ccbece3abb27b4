{% if models.include %}
.include "{{ models.include }}"
{% else %}
.lib "{{ models.lib }}" {{ models.section }}
{% endif %}
